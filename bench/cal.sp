rasdrv cal: reset, calibration, then the static load step
.include ../spice/rasdrv.spice
.include load.spice

.param vdd=1.8 vtt=0.82 rref=600 bitrate=1.25e9
.param tclk=20n trelease=100n nclk=70
* The one state is held for 26 us because at ss_cold the servo output takes
* about 20 us to slew to its rail, although the load current settles within 6 us.
.param tone=4u tstop=30u twindow=1u
.csparam tclk={tclk}
.csparam trelease={trelease}
.csparam tone={tone}
.csparam tstop={tstop}
.csparam twindow={twindow}
.csparam supply={vdd}
.csparam resistor={rref}

* Supplies and board rails
vdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* Data low through calibration, high from tone
vdin dinsrc 0 pwl(0 0 {tone} 0 {tone+100p} {vdd})
rdin dinsrc din 50
cpdin din 0 0.15p

* Clock, reference and reference resistor, each with its pad
* The clock stops 65 cycles after release, so the static states run on long steps.
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p {tclk/2-100p} {tclk} {nclk})
rclk clksrc clk 50
cpclk clk 0 0.15p
vvref vrefsrc 0 0.9
rvref vrefsrc vref 50
cpvref vref 0 0.15p
rrefext rref 0 {rref}
cprref rref 0 0.15p

* Driver
xdut din out vtt vref rref clk cmp code5 code4 code3 code2 code1 code0 calen vdd 0 rasdrv

* Pad, bond wire, line and far-end termination
cpout out 0 0.15p
xbw out pkg bondwire
xline pkg far line
rfar far vttboard 50

* Calibration logic
vrstn rstnsrc 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
aadc [clk rstnsrc cmp] [dclk drstn dcmp] inbridge
.model inbridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
asar [dclk drstn dcmp] [dlock dcalen dc5 dc4 dc3 dc2 dc1 dc0] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"]
adac [dlock dcalen dc5 dc4 dc3 dc2 dc1 dc0] [lock calen_drv code5_drv code4_drv code3_drv code2_drv code1_drv code0_drv] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
rlock lock 0 1meg

* Logic output resistance into the code and enable pins
rcalen calen_drv calen 1k
rcode5 code5_drv code5 1k
rcode4 code4_drv code4 1k
rcode3 code3_drv code3 1k
rcode2 code2_drv code2 1k
rcode1 code1_drv code1 1k
rcode0 code0_drv code0 1k

.control
save v(clk) v(lock) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(rref) v(far) v(xdut.xrep.rn) v(xdut.knob) i(vterm) i(vvtt)
tran 10n $&tstop

* Count clock edges from release to lock
let half = supply/2
meas tran tlock when v(lock)=$&half rise=1
let samples = length(time)
let high = v(clk) gt half
let rises = high[1,samples-1] gt high[0,samples-2]
let later = time[1,samples-1]
let counted = rises*(later gt trelease)*(later lt tlock)
let lock_cycles = floor(mean(counted)*(samples-1) + 0.5)
print lock_cycles

* Read the code after lock
let tcode = tone - twindow
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  meas tran level find v($bit) at=$&tcode
  let code = code + weight*(level gt half)
  let weight = 2*weight
end
print code

* Compare the tail with eight sense units over the last trial's final cycle
let trial_from = tlock - 2*tclk
let trial_to = tlock - tclk
meas tran ivtt_cal avg i(vvtt) from=$&trial_from to=$&trial_to
meas tran vrref_cal avg v(rref) from=$&trial_from to=$&trial_to
let tail_cal_ma = -1000*ivtt_cal
let rref_cal_mv = 1000*vrref_cal
let ratio_error_pct = 100*(tail_cal_ma*resistor/(8*rref_cal_mv) - 1)
print tail_cal_ma rref_cal_mv ratio_error_pct

* Average each static state over its last two windows
* Averages are taken because the line's inductors ring from step to step on
* trapezoidal integration, by a few microamperes.
let zero_early = tone - 2*twindow
let zero_late = tone - twindow
let one_early = tstop - 2*twindow
let one_late = tstop - twindow
meas tran iterm_zero avg i(vterm) from=$&zero_late to=$&tone
meas tran iterm_zero_early avg i(vterm) from=$&zero_early to=$&zero_late
meas tran iterm_one avg i(vterm) from=$&one_late to=$&tstop
meas tran iterm_one_early avg i(vterm) from=$&one_early to=$&one_late
meas tran far_zero avg v(far) from=$&zero_late to=$&tone
meas tran far_one avg v(far) from=$&one_late to=$&tstop
meas tran rn_zero avg v(xdut.xrep.rn) from=$&zero_late to=$&tone
meas tran rn_one avg v(xdut.xrep.rn) from=$&one_late to=$&tstop
meas tran knob_zero avg v(xdut.knob) from=$&zero_late to=$&tone
meas tran knob_one avg v(xdut.knob) from=$&one_late to=$&tstop

* Check that both states have settled
let step = iterm_zero - iterm_one
let drift_zero = abs(iterm_zero - iterm_zero_early)
let drift_one = abs(iterm_one - iterm_one_early)
let drift_pct = 100*(drift_zero + drift_one)/abs(step)
print drift_pct

* Modulation current and replica swing
let far_zero_mv = 1000*far_zero
let far_one_mv = 1000*far_one
let knob_zero_mv = 1000*knob_zero
let knob_one_mv = 1000*knob_one
let vrep_mv = 1000*(rn_zero - rn_one)
print far_zero_mv far_one_mv knob_zero_mv knob_one_mv vrep_mv
if drift_pct lt 0.05
  let im_ma = 1000*step
  print im_ma
else
  echo "cal: the static states have not settled, so im_ma is not printed"
end
.endc
.end
