rasdrv link: reset, calibration, PRBS7 into the line
.include ../spice/rasdrv.spice
.include load.spice
.include prbs7.spice

.param vdd=1.8 vtt=0.93 rref=600 bitrate=1.25e9

* The run starts settled in the reset state, so reset can be short. The data
* starts after lock (57 cycles).
.param tclk=20n trelease=100n wait=32
.param tbit={1/bitrate} tedge=60p tdata={trelease+60*tclk}
.param tstop={tdata+147*tbit+2n}
.csparam tclk={tclk}
.csparam wait={wait}
.csparam tbit={tbit}
.csparam tdata={tdata}
.csparam trelease={trelease}
.csparam tstop={tstop}
.csparam supply={vdd}

* Supplies and board rails
vdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* Data through 50 ohm and the pad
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
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"]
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
tran 5p $&tstop 0 10p

* Lock and code
let half = supply/2
meas tran tlock when v(lock)=$&half rise=1
let lock_cycles = floor((tlock - trelease)/tclk) + 1
print lock_cycles

* Servo output at the start, at the first trial and over the data
* KNOB at time zero equal to KNOB at the first trial shows that the run
* started from a real operating point of the reset state.
let tfirst = trelease + (wait + 3.5)*tclk
meas tran knob_start find v(xdut.knob) at=0
meas tran knob_first find v(xdut.knob) at=$&tfirst
let knob_start_v = knob_start
let knob_first_v = knob_first
print knob_start_v
print knob_first_v
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  meas tran level find v($bit) at=$&tdata
  let code = code + weight*(level gt half)
  let weight = 2*weight
end
print code

* Supply under data, VDD and both VTT paths
let from = tdata + 20*tbit
let to = tdata + 147*tbit
meas tran ivdd avg i(vdd) from=$&from to=$&to
meas tran ivtt avg i(vvtt) from=$&from to=$&to
meas tran iterm avg i(vterm) from=$&from to=$&to
let idd_ma = -1000*(ivdd + ivtt + iterm)
print idd_ma
meas tran knob_from find v(xdut.knob) at=$&from
meas tran knob_to find v(xdut.knob) at=$&to
let knob_drift_mv = 1000*(knob_to - knob_from)
print knob_drift_mv

* Write the waveforms for bench/edges.tcl
echo "tbit $&tbit" > link_info.txt
echo "tstart $&tdata" >> link_info.txt
echo "settling 20" >> link_info.txt
wrdata far.txt v(far)
wrdata rn.txt v(xdut.xcore.xrep_rn)
wrdata gp.txt v(xdut.gp)
.endc
.end
