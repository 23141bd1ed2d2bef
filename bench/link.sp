rasdrv link: reset, calibration, PRBS7 into the line
.include ../spice/rasdrv.spice
.include load.spice
.include prbs7.spice

.param vdd=1.8 vtt=0.82 rref=600 bitrate=1.25e9
.param tbit={1/bitrate} tedge=60p trelease=100n tdata=1.4u
.param tstop={tdata+147*tbit+2n}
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
vclk clksrc 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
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
tran 5p $&tstop 0 10p

* Lock and code
let half = supply/2
meas tran tlock when v(lock)=$&half rise=1
let lock_cycles = floor((tlock - trelease)/20n) + 1
print lock_cycles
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

* Write the waveforms for bench/edges.tcl
echo "tbit $&tbit" > link_info.txt
echo "tstart $&tdata" >> link_info.txt
echo "settling 20" >> link_info.txt
wrdata far.txt v(far)
wrdata rn.txt v(xdut.xcore.xrep_rn)
wrdata gp.txt v(xdut.gp)
.endc
.end
