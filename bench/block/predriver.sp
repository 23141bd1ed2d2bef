* Predriver block testbench
.include ../../spice/predriver.spice
.include ../../spice/outpair.spice
.include ../../spice/opamp.spice

.param ibias=20u vtt=0.93 vrail=0.1 ccw_rail=150
.param imaster=100u
.csparam supply={vdd}
.csparam vtt={vtt}
.csparam ibias_on={ibias}

* Supplies, NB and the rail reference
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddamp vddamp 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ibias 0 nb dc {ibias} pwl(0 {ibias} 1 {ibias})
xnbdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrail vrail 0 {vrail}

* Drive 0101100111 at 800 ps per bit, then 1010 under CALEN, through 50 ohm and the pad
vdin source 0 dc 0 pwl(0 0 1.2n 0 1.26n {vdd} 2.0n {vdd} 2.06n 0 2.8n 0 2.86n {vdd} 4.4n {vdd} 4.46n 0 6.0n 0 6.06n {vdd}
+ 8.4n {vdd} 8.46n 0 10.0n 0 10.06n {vdd} 10.8n {vdd} 10.86n 0 11.6n 0 11.66n {vdd} 12.4n {vdd} 12.46n 0)
rsource source din 50
cpad din 0 0.15p

* Raise CALEN through 1 kohm from 8.8 ns to 13.2 ns
vcalen calsource 0 dc 0 pwl(0 0 8.8n 0 8.86n {vdd} 13.2n {vdd} 13.26n 0)
rcalen calsource calen 1k

xdut din calen pg gp gn s1p s1n vpr nb vdd 0 predriver

* Rail op-amp, its output reaching PG through a Tian probe
xrailamp tailf vrail drive_pg nb vddamp 0 opamp ccw={ccw_rail}
vprobe pg drive_pg dc 0 ac 0
iprobe 0 drive_pg dc 0 ac 0

* Output pair, tail set by an ideal master current
imaster 0 tb dc {imaster} pwl(0 {imaster} 1 {imaster})
xmaster tb tb 0 0 sky130_fd_pr__nfet_01v8 w=26.7 l=0.5 nf=2 ad=3.87 as=7.74 pd=27.28 ps=54.56
xout gp gn out vttpin tb tailf 0 outpair
vvtt vttpin 0 {vtt}
rterm out term 51
cpout out 0 0.15p
vterm term 0 dc {vtt}

* Replica switches on their own tail unit, drains held near 1 V
vrepdrain repdrain 0 1.0
xrepp repdrain gp reptail 0 sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=24 ad=34.8 as=37.7 pd=252.96 ps=263.5
xrepn repdrain gn reptail 0 sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=24 ad=34.8 as=37.7 pd=252.96 ps=263.5
xreptail reptail tb 0 0 sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2

* Wire on the switch gates
cwirep gp 0 40f
cwiren gn 0 40f

* Feed-forward capacitors and wire on the first-stage outputs
vrepnode repnode 0 1.0
xffp s1p ffp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
rffp ffp repnode 400
xffn s1n ffn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
rffn ffn repnode 400
cwires1p s1p 0 20f
cwires1n s1n 0 20f

.control
set width=200

* Keep the loop variables in the constant plot
let tail_target = 12.4m
let tail_high = 13.2m
let target = tail_target
let vout = vtt - 0.616
let vforce = vtt
let master = 100u
let master_one = master
let itail = 0
let pass = 0
let level = 0
let state = 0
let state_level = 0
let rail_pm = 1e6
let rail_ugf = 1e12

* Set the master current for 12.4 mA of tail in the one state
echo "predriver bench: tail current in the one state"
alter vcalen dc = $&supply
while pass < 3
  alter imaster dc = $&master
  op
  let itail = -i(vvtt) - i(vterm)
  let master = master*tail_target/itail
  let pass = pass + 1
  destroy all
end
let master_one = master
let master_ua = master*1e6
echo "master_ua = $&master_ua"

* Check the on switch with OUT at the one level, then 6 LSB above
echo "predriver bench: on switch in the one state"
while level < 2
  let target = tail_target + level*(tail_high - tail_target)
  let vout = vtt - 0.616 - level*0.027
  let master = master_one*target/tail_target
  let pass = 0
  while pass < 3
    let vforce = vout + 51*target
    alter vterm dc = $&vforce
    alter imaster dc = $&master
    op
    let itail = -i(vvtt) - i(vterm)
    let master = master*target/itail
    let pass = pass + 1
    if pass < 3
      destroy all
    end
  end
  let vds = v(out) - v(xout.tail)
  let vdsat = @m.xout.xsw_out.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_mv = (vds - vdsat)*1000
  let itail_ma = itail*1000
  let vpr_v = v(vpr)
  set name = one
  if level > 0
    set name = high
  end
  echo "sw_vds_$name = $&vds"
  echo "sw_vdsat_$name = $&vdsat"
  echo "sw_margin_mv_$name = $&margin_mv"
  echo "sw_itail_ma_$name = $&itail_ma"
  echo "sw_vpr_$name = $&vpr_v"
  destroy all
  let level = level + 1
end
let vforce = vtt
alter vterm dc = $&vforce
alter imaster dc = $&master_one
alter vcalen dc = 0

* Static levels and the rail loop in each data state
while state < 2
  let state_level = state*supply
  alter vdin dc = $&state_level
  set name = zero
  if state > 0
    set name = one
  end
  op
  let vpr_v = v(vpr)
  let tail_v = v(xout.tail)
  let pg_v = v(pg)
  let idd_ma = -i(vdd)*1000
  let off_gate = v(gp)
  if state > 0
    let off_gate = v(gn)
  end
  let off_vgs = off_gate - tail_v
  let off_vth = @m.xout.xsw_out.msky130_fd_pr__nfet_01v8[vth]
  if state > 0
    let off_vth = @m.xout.xsw_dum.msky130_fd_pr__nfet_01v8[vth]
  end
  let off_margin = off_vth - off_vgs
  let rep_tail_v = v(reptail)
  echo "vpr_v_$name = $&vpr_v"
  echo "tail_v_$name = $&tail_v"
  echo "pg_v_$name = $&pg_v"
  echo "idd_static_ma_$name = $&idd_ma"
  echo "off_vgs_$name = $&off_vgs"
  echo "off_vth_$name = $&off_vth"
  echo "off_margin_v_$name = $&off_margin"
  echo "rep_tail_v_$name = $&rep_tail_v"

  * Inject voltage, then current
  alter vprobe acmag = 1
  ac dec 20 10 1g
  let drive = v(drive_pg)
  let gate = v(pg)
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  alter iprobe acmag = 0

  * Combine the two runs
  let tv = -{$voltage_run}.drive/{$voltage_run}.gate
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase = cph(loop_gain)*180/pi
  * Take the margin at the first and last unity crossings
  let unity_hz = -1
  let unity_last_hz = -1
  let phase_deg = 0
  let phase_last_deg = 0
  meas ac unity_hz when gain_db=0
  meas ac unity_last_hz when gain_db=0 cross=last
  meas ac phase_deg find phase at=unity_hz
  meas ac phase_last_deg find phase at=unity_last_hz
  let pm = 180 + phase_deg
  if phase_last_deg < phase_deg
    let pm = 180 + phase_last_deg
  end
  let ugf_khz = unity_hz/1e3
  let dc_gain_db = gain_db[0]
  echo "rail_pm_deg_$name = $&pm"
  echo "rail_ugf_khz_$name = $&ugf_khz"
  echo "rail_dc_gain_db_$name = $&dc_gain_db"
  if pm < rail_pm
    let rail_pm = pm
  end
  if ugf_khz < rail_ugf
    let rail_ugf = ugf_khz
  end
  destroy all
  let state = state + 1
end
echo "rail_pm_deg = $&rail_pm"
echo "rail_ugf_khz = $&rail_ugf"

* Drive the supply alone in the one state and read VPR
echo "predriver bench: supply rejection"
alter vdin dc = $&supply
alter vdd acmag = 1
alter vddamp acmag = 1
ac dec 20 10k 100meg
let vpr_gain = mag(v(vpr))
let vpr_gain_1mhz = 0
let vpr_gain_10mhz = 0
meas ac vpr_gain_1mhz find vpr_gain at=1meg
meas ac vpr_gain_10mhz find vpr_gain at=10meg
echo "vpr_supply_gain_1mhz = $&vpr_gain_1mhz"
echo "vpr_supply_gain_10mhz = $&vpr_gain_10mhz"
alter vdd acmag = 0
alter vddamp acmag = 0
destroy all
alter vdin dc = 0

* Run the data pattern
echo "predriver bench: transient to 13.2 ns"
save v(din) v(gp) v(gn) v(s1p) v(s1n) v(vpr) v(xout.tail) i(vdd)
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
let d50 = 0.5*supply
let s20 = 0.2*supply
let s80 = 0.8*supply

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
meas tran ts20r when v(s1p)=s20 rise=1 td=2.7n
meas tran ts80r when v(s1p)=s80 rise=1 td=2.7n
meas tran ts80f when v(s1p)=s80 fall=1 td=4.3n
meas tran ts20f when v(s1p)=s20 fall=1 td=4.3n
meas tran ts50r when v(s1p)=d50 rise=1 td=2.7n
meas tran tsn50f when v(s1n)=d50 fall=1 td=2.7n
let gp_minus_gn = v(gp) - v(gn)
meas tran tcrossr when gp_minus_gn=0 rise=1 td=2.7n
meas tran tcrossf when gp_minus_gn=0 fall=1 td=4.3n
meas tran vcrossr find v(gp) when gp_minus_gn=0 rise=1 td=2.7n
meas tran vcrossf find v(gp) when gp_minus_gn=0 fall=1 td=4.3n
let tsettle = tp50r + 200p
meas tran gp_settled find v(gp) at=tsettle

* Average the supply current while data runs, and find the rail's ripple
meas tran idd_avg avg i(vdd) from=1.2n to=8.4n
meas tran vpr_min min v(vpr) from=1.2n to=8.4n
meas tran vpr_max max v(vpr) from=1.2n to=8.4n
meas tran tail_min min v(xout.tail) from=1.2n to=8.4n
meas tran tail_max max v(xout.tail) from=1.2n to=8.4n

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
let swing_v = gp_high - gp_low

* Report delays, duty-cycle distortion and skew
let gp_delay_rise_ps = (tp50r - tdinr)*1e12
let gp_delay_fall_ps = (tp50f - tdinf)*1e12
let gn_delay_rise_ps = (tn50r - tdinf)*1e12
let gn_delay_fall_ps = (tn50f - tdinr)*1e12
let dcd_ps = max(abs(gp_delay_rise_ps - gp_delay_fall_ps), abs(gn_delay_rise_ps - gn_delay_fall_ps))
let cross_dcd_ps = ((tcrossr - tdinr) - (tcrossf - tdinf))*1e12
let skew_rise_ps = (tp50r - tn50f)*1e12
let skew_fall_ps = (tn50r - tp50f)*1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let s1p_rise_ps = (ts80r - ts20r)*1e12
let s1p_fall_ps = (ts20f - ts80f)*1e12
let s1_skew_ps = (ts50r - tsn50f)*1e12
let idd_ma = -idd_avg*1e3
let vpr_ripple_mv = (vpr_max - vpr_min)*1e3
let tail_ripple_mv = (tail_max - tail_min)*1e3
let gp_settle_mv = (gp_settled - gp_high)*1e3

print gp_rise_ps gp_fall_ps gn_rise_ps gn_fall_ps edge_ps
print gp_high gp_low gn_high gn_low swing_v
print gp_delay_rise_ps gp_delay_fall_ps gn_delay_rise_ps gn_delay_fall_ps dcd_ps
print cross_dcd_ps vcrossr vcrossf
print skew_rise_ps skew_fall_ps skew_ps idd_ma
print vpr_ripple_mv tail_ripple_mv gp_settle_mv
print s1p_rise_ps s1p_fall_ps s1_skew_ps
print hold_gp_min_v hold_gn_max_v
destroy all

* Ramp the supply over 10 us with CALEN high and DIN low, as in reset
echo "predriver bench: rail start-up"
let tramp = 10u
alter @vdd[pwl] = [ 0 0 $&tramp $&supply ]
alter @vddamp[pwl] = [ 0 0 $&tramp $&supply ]
alter @ibias[pwl] = [ 0 0 $&tramp $&ibias_on ]
alter @imaster[pwl] = [ 0 0 $&tramp $&master_one ]
alter @vcalen[pwl] = [ 0 0 $&tramp $&supply ]
alter @vdin[pwl] = [ 0 0 1 0 ]
save v(vpr) v(xout.tail) v(pg)
tran 10n 40u

* Find the last exit from each node's band after the ramp
let samples = length(time)
let last = samples - 1
let latest = tramp
foreach node vpr xout.tail
  let wave = v($node)
  let final = wave[last]
  let band = abs(final)/100
  if band lt 2m
    let band = 2m
  end
  let outside = abs(wave - final) gt band
  let exit = vecmax(time*outside)
  if exit gt latest
    let latest = exit
  end
end
let rail_startup_us = 1e6*(latest - tramp)
echo "rail_startup_us = $&rail_startup_us"
destroy all

* Step the tail current by 6% with the one state held
echo "predriver bench: tail current step"
let master_step = 1.06*master_one
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddamp[pwl] = [ 0 $&supply 1 $&supply ]
alter @ibias[pwl] = [ 0 $&ibias_on 1 $&ibias_on ]
alter @vcalen[pwl] = [ 0 $&supply 1 $&supply ]
alter @imaster[pwl] = [ 0 $&master_one 1u $&master_one 1.01u $&master_step ]
save v(vpr) v(xout.tail) v(tailf)
tran 1n 8u
let wave = v(xout.tail)
let samples = length(time)
let last = samples - 1
let final = wave[last]
let start = wave[0]
let step_tail_dip_mv = 1000*(start - vecmin(wave))
let step_vpr_mv = 1000*(v(vpr)[last] - v(vpr)[0])
let outside = abs(wave - final) gt 1m
let step_settle_us = 1e6*(vecmax(time*outside) - 1u)
meas tran tail_80ns find v(xout.tail) at=1.09u
let step_tail_80ns_mv = 1000*(final - tail_80ns)
echo "step_tail_dip_mv = $&step_tail_dip_mv"
echo "step_vpr_mv = $&step_vpr_mv"
echo "step_tail_settle_us = $&step_settle_us"
echo "step_tail_80ns_mv = $&step_tail_80ns_mv"
destroy all
echo "predriver bench: done"
.endc

.end
