* Predriver block testbench
.include ../../spice/predriver.spice

.param ibias=20u

* Supply the block and bias NB
vdd vdd 0 {vdd}
ibias 0 nb {ibias}
xnbdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive 0101100111 at 800 ps per bit, then 1010 under CALEN, through 50 ohm and the pad
vdin source 0 pwl(0 0 1.2n 0 1.26n {vdd} 2.0n {vdd} 2.06n 0 2.8n 0 2.86n {vdd} 4.4n {vdd} 4.46n 0 6.0n 0 6.06n {vdd}
+ 8.4n {vdd} 8.46n 0 10.0n 0 10.06n {vdd} 10.8n {vdd} 10.86n 0 11.6n 0 11.66n {vdd} 12.4n {vdd} 12.46n 0)
rsource source din 50
cpad din 0 0.15p

* Raise CALEN through 1 kohm from 8.8 ns to 13.2 ns
vcalen calsource 0 pwl(0 0 8.8n 0 8.86n {vdd} 13.2n {vdd} 13.26n 0)
rcalen calsource calen 1k

xdut din calen gp gn nb vdd 0 predriver

* Hold the switch terminals
vswsource swsource 0 0.2
vmaindrain maindrain 0 0.5
vrepdrain repdrain 0 1.2

* Load GP with the switch gates, feed-forward MIM and wire
xmainp maindrain gp swsource 0 sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
xrepp repdrain gp swsource 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xffp gp ffp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rffp ffp repdrain 400
cwirep gp 0 40f

* Load GN the same way
xmainn maindrain gn swsource 0 sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
xrepn repdrain gn swsource 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xffn gn ffn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rffn ffn repdrain 400
cwiren gn 0 40f

.control
save v(din) v(gp) v(gn) v(vdd) i(vdd)
echo "predriver bench: transient to 13.2 ns"
tran 1p 13.2n

* Measure levels after runs of two and three bits
echo "predriver bench: levels"
meas tran gp_high avg v(gp) from=7.9n to=8.4n
meas tran gp_low avg v(gp) from=5.6n to=6.0n
meas tran gn_high avg v(gn) from=5.6n to=6.0n
meas tran gn_low avg v(gn) from=7.9n to=8.4n
let p20 = gp_low + 0.2*(gp_high - gp_low)
let p50 = gp_low + 0.5*(gp_high - gp_low)
let p80 = gp_low + 0.8*(gp_high - gp_low)
let n20 = gn_low + 0.2*(gn_high - gn_low)
let n50 = gn_low + 0.5*(gn_high - gn_low)
let n80 = gn_low + 0.8*(gn_high - gn_low)
let d50 = 0.5*v(vdd)[0]

* Measure edges on the DIN rise at 2.8 ns and fall at 4.4 ns
echo "predriver bench: edges and delays"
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

* Average the supply current while data runs
meas tran idd_avg avg i(vdd) from=1.2n to=8.4n

* Check the hold while DIN toggles under CALEN
echo "predriver bench: hold under CALEN"
meas tran hold_gp_min_v min v(gp) from=9.8n to=13.2n
meas tran hold_gn_max_v max v(gn) from=9.8n to=13.2n

* Report the edges
let gp_rise_ps = (tp80r - tp20r)*1e12
let gp_fall_ps = (tp20f - tp80f)*1e12
let gn_rise_ps = (tn80r - tn20r)*1e12
let gn_fall_ps = (tn20f - tn80f)*1e12
let edge_ps = max(max(gp_rise_ps, gp_fall_ps), max(gn_rise_ps, gn_fall_ps))

* Report delays, duty-cycle distortion and skew
let gp_delay_rise_ps = (tp50r - tdinr)*1e12
let gp_delay_fall_ps = (tp50f - tdinf)*1e12
let gn_delay_rise_ps = (tn50r - tdinf)*1e12
let gn_delay_fall_ps = (tn50f - tdinr)*1e12
let dcd_ps = max(abs(gp_delay_rise_ps - gp_delay_fall_ps), abs(gn_delay_rise_ps - gn_delay_fall_ps))
let skew_rise_ps = (tp50r - tn50f)*1e12
let skew_fall_ps = (tn50r - tp50f)*1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let idd_ma = -idd_avg*1e3

print gp_rise_ps gp_fall_ps gn_rise_ps gn_fall_ps edge_ps
print gp_high gp_low gn_high gn_low
print gp_delay_rise_ps gp_delay_fall_ps gn_delay_rise_ps gn_delay_fall_ps dcd_ps
print skew_rise_ps skew_fall_ps skew_ps idd_ma
print hold_gp_min_v hold_gn_max_v
echo "predriver bench: done"
.endc

.end
