* Predriver block testbench
.include ../../spice/predriver.spice

.param ibias=20u

* supply and NB bias
vdd vdd 0 {vdd}
ibias 0 nb {ibias}
xnbdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* data 0101100111 at 800 ps per bit, 60 ps edges, 50 ohm source and pad
vdin source 0 pwl(0 0 1.2n 0 1.26n {vdd} 2.0n {vdd} 2.06n 0 2.8n 0 2.86n {vdd} 4.4n {vdd} 4.46n 0 6.0n 0 6.06n {vdd} 8.4n {vdd})
rsource source din 50
cpad din 0 0.15p

xdut din gp gn nb vdd 0 predriver

* switch terminals held by the bench
vswsource swsource 0 0.2
vmaindrain maindrain 0 0.5
vrepdrain repdrain 0 1.2

* load on GP
xmainp maindrain gp swsource 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xrepp repdrain gp swsource 0 sky130_fd_pr__nfet_01v8 w=37.5 l=0.15 nf=4 ad=5.4375 as=8.1563 pd=38.66 ps=57.99
xffp gp ffp sky130_fd_pr__cap_mim_m3_1 w=10 l=4.5
rffp ffp repdrain 500
cwirep gp 0 50f

* load on GN
xmainn maindrain gn swsource 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28
xrepn repdrain gn swsource 0 sky130_fd_pr__nfet_01v8 w=37.5 l=0.15 nf=4 ad=5.4375 as=8.1563 pd=38.66 ps=57.99
xffn gn ffn sky130_fd_pr__cap_mim_m3_1 w=10 l=4.5
rffn ffn repdrain 500
cwiren gn 0 50f

.control
save v(din) v(gp) v(gn) v(vdd) i(vdd)
tran 1p 8.4n

* measure static levels at the end of long runs
meas tran gp_high avg v(gp) from=7.9n to=8.4n
meas tran gp_low avg v(gp) from=5.6n to=6.0n
meas tran gn_high avg v(gn) from=5.6n to=6.0n
meas tran gn_low avg v(gn) from=7.9n to=8.4n
let swing_p = gp_high - gp_low
let swing_n = gn_high - gn_low
let p20 = gp_low + 0.2*swing_p
let p50 = gp_low + 0.5*swing_p
let p80 = gp_low + 0.8*swing_p
let n20 = gn_low + 0.2*swing_n
let n50 = gn_low + 0.5*swing_n
let n80 = gn_low + 0.8*swing_n
let d50 = 0.5*v(vdd)[0]

* measure edges on the second DIN rise (2.8 ns) and fall (4.4 ns)
meas tran tp20r when v(gp)=p20 rise=1 td=2.7n
meas tran tp80r when v(gp)=p80 rise=1 td=2.7n
meas tran tp80f when v(gp)=p80 fall=1 td=4.3n
meas tran tp20f when v(gp)=p20 fall=1 td=4.3n
meas tran tn80f when v(gn)=n80 fall=1 td=2.7n
meas tran tn20f when v(gn)=n20 fall=1 td=2.7n
meas tran tn20r when v(gn)=n20 rise=1 td=4.3n
meas tran tn80r when v(gn)=n80 rise=1 td=4.3n
meas tran tp50r when v(gp)=p50 rise=1 td=2.7n
meas tran tn50f when v(gn)=n50 fall=1 td=2.7n
meas tran tp50f when v(gp)=p50 fall=1 td=4.3n
meas tran tn50r when v(gn)=n50 rise=1 td=4.3n
meas tran tdinr when v(din)=d50 rise=1 td=2.7n
meas tran tdinf when v(din)=d50 fall=1 td=4.3n
meas tran idd_avg avg i(vdd) from=1.2n to=8.4n

* report figures
let gp_rise_ps = (tp80r - tp20r)*1e12
let gp_fall_ps = (tp20f - tp80f)*1e12
let gn_rise_ps = (tn80r - tn20r)*1e12
let gn_fall_ps = (tn20f - tn80f)*1e12
let edge_ps = gp_rise_ps
if gp_fall_ps > edge_ps
  let edge_ps = gp_fall_ps
end
if gn_rise_ps > edge_ps
  let edge_ps = gn_rise_ps
end
if gn_fall_ps > edge_ps
  let edge_ps = gn_fall_ps
end
let skew_rise_ps = (tp50r - tn50f)*1e12
let skew_fall_ps = (tn50r - tp50f)*1e12
let delay_rise_ps = (tp50r - tdinr)*1e12
let delay_fall_ps = (tp50f - tdinf)*1e12
let idd_ma = -idd_avg*1e3
print gp_rise_ps gp_fall_ps gn_rise_ps gn_fall_ps edge_ps
print gp_high gp_low gn_high gn_low
print skew_rise_ps skew_fall_ps delay_rise_ps delay_fall_ps idd_ma
.endc

.end
