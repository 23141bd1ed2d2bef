rasdrv calibration transient
* Run by bench/cal.tcl in a run folder that holds the kit header, the cells,
* the top level, the load and settings.spice.
.include header.spice
.include cells.spice
.include top.spice
.include load.spice
.include settings.spice

.param vtt=0.93

* The clock starts just before release to keep the reset cheap.
.param tclk=20n trelease=1u tstop={trelease+1.3u} wait=32
.csparam wait={wait}
.csparam tclk={tclk}
.csparam trelease={trelease}
.csparam tstop={tstop}
.csparam supply={vdd}

* Supplies and board rails
vdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* Data, static through calibration
vdin dinsrc 0 {din_cal}
rdin dinsrc din 50
cpdin din 0 0.15p

* Clock, reference and reference resistor, each with its pad
vclk clksrc 0 pulse(0 {vdd} {trelease-90n} 100p 100p {tclk/2-100p} {tclk})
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
adac [dlock dcalen dc5 dc4 dc3 dc2 dc1 dc0] [lock calen_drv code5_drv code4_drv code3_drv code2_drv code1_drv code0_drv] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
rlock lock 0 1meg

* Logic output resistance into the code and enable pins
* The bridges read low in the initial operating point, before Icarus has run,
* so a source that falls to zero as the logic's reset levels rise (1 ns) gives that
* point CALEN high and code 32. The driver then starts settled in its reset
* state, as after a reset held for longer than the servo's settling time.
vcalenreset calen_reset calen_drv pwl(0 {vdd} 1n {vdd} 1.15n 0)
rcalen calen_reset calen 1k
vcode5reset code5_reset code5_drv pwl(0 {vdd} 1n {vdd} 1.15n 0)
rcode5 code5_reset code5 1k
rcode4 code4_drv code4 1k
rcode3 code3_drv code3 1k
rcode2 code2_drv code2 1k
rcode1 code1_drv code1 1k
rcode0 code0_drv code0 1k

.control
save v(calen) v(clk) v(lock) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(rref) v(xdut.sdrn) v(xdut.tailf) v(xdut.xdac.ptat_p) v(xdut.knob) v(xdut.vpr)
option temp=$&temp_cal
tran 1n $&tstop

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
let tcode = tstop - 10n
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  meas tran level find v($bit) at=$&tcode
  let code = code + weight*(level gt half)
  let weight = 2*weight
end
print code

* Sense cascode error at the first decision
let tfirst = trelease + (wait + 3.5)*tclk
meas tran sdrn_first find v(xdut.sdrn) at=$&tfirst
meas tran tailf_first find v(xdut.tailf) at=$&tfirst
let sense_error_mv = 1000*(sdrn_first - tailf_first)
print sense_error_mv

* Rail movement over the last 10 ns before each decision
* A failed measure keeps its old value, so each starts from a mark that no
* waveform gives.
let vpr_drift_mv = 0
let trial = 0
while trial < 6
  let tdecide = tfirst + 4*trial*tclk
  let tbefore = tdecide - 10n
  let vpr_at = -1
  let vpr_before = -1
  meas tran vpr_at find v(xdut.vpr) at=$&tdecide
  meas tran vpr_before find v(xdut.vpr) at=$&tbefore
  if vpr_at < 0 or vpr_before < 0
    echo "cal: VPR not read at trial $&trial"
    let vpr_drift_mv = 1e6
  end
  let drift = 1000*abs(vpr_at - vpr_before)
  if drift gt vpr_drift_mv
    let vpr_drift_mv = drift
  end
  let trial = trial + 1
end
print vpr_drift_mv

* Servo output at time zero and at the first decision
* The two agree when the run started from a real operating point of the
* reset state, and not from a transient that ngspice ran in its place.
meas tran knob_start find v(xdut.knob) at=0
meas tran knob_first find v(xdut.knob) at=$&tfirst
let knob_start_v = knob_start
let knob_first_v = knob_first
print knob_start_v
print knob_first_v

* Read the PTAT cell at time zero as a check that the operating-point deck drew the same mismatch
* The cell depends on no code or state, so both decks' operating points give the
* same value, while the code moves NF.
meas tran ptat_start find v(xdut.xdac.ptat_p) at=0
let ptat_mv = 1000*ptat_start
print ptat_mv
.endc
.end
