rasdrv static load step at the code found
* Run by bench/cal.tcl after bench/cal.sp, in the same run folder, with the
* code and temperatures in settings.spice. The driver and its load are
* instantiated exactly as in cal.sp, so a mismatch sample draws the same values.
.include header.spice
.include cells.spice
.include top.spice
.include load.spice
.include settings.spice

.param vtt=0.93

.csparam supply={vdd}
.csparam resistor={rref}
* RREF carries the sense unit's current (xmir_out in the dac)
.csparam rref_share=1

* Supplies and board rails
vdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* Static data
vdin dinsrc 0 0
rdin dinsrc din 50
cpdin din 0 0.15p

* Clock held low, reference and reference resistor
vclk clksrc 0 0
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

* Code and enable from the logic's 1 kohm outputs
vcalen calen_drv 0 {vdd}
rcalen calen_drv calen 1k
vcode5 code5_drv 0 0
rcode5 code5_drv code5 1k
vcode4 code4_drv 0 0
rcode4 code4_drv code4 1k
vcode3 code3_drv 0 0
rcode3 code3_drv code3 1k
vcode2 code2_drv 0 0
rcode2 code2_drv code2 1k
vcode1 code1_drv 0 0
rcode1 code1_drv code1 1k
vcode0 code0_drv 0 0
rcode0 code0_drv code0 1k
rlock lock 0 1meg

* Servo output, overdriven by the bench once the balance search starts
rfknob xdut.knob fknob 1e12
vfknob fknob 0 0

.control
* Declare the search state before the first analysis
* Vectors made before it live in the constant plot and outlast each
* "destroy all" below.
let ok = 1
let index = 0
let temp_now = 0
let knob_low = 0
let knob_high = 0
let knob_try = 0
let knob_v = 0
let iteration = 0
let error_sum = 0
let solved = 0
let level = 0
let bitvalue = 0
let term_0 = 0
let term_1 = 0
let rn_0 = 0
let rn_1 = 0
let out_0 = 0
let out_1 = 0
let follower_0 = 0
let follower_1 = 0
let balance_0 = 0
let balance_1 = 0

* Apply the code found, calibration still enabled
foreach bit 0 1 2 3 4 5
  let bitvalue = floor(code_found/2^$bit) - 2*floor(code_found/2^($bit+1))
  let level = supply*bitvalue
  alter vcode$bit dc = $&level
end

* Compare the one-state tail with eight sense units
option temp=$&temp_cal
op
* bench/cal.tcl rewrites the tail and follower sums and the inner node names for an extracted core
let tail_a = @m.xdut.xcore.xout.xtail1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xout.xtail2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xout.xtail3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xout.xtail4.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xout.xtail5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xout.xtail6.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xout.xtail7.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xout.xtail8.msky130_fd_pr__nfet_01v8[id]
let sense_a = v(rref)/(resistor*rref_share)
let tail_cal_ma = 1000*tail_a
let ratio_error_pct = 100*(tail_a/(8*sense_a) - 1)
print tail_cal_ma
print ratio_error_pct

* Release calibration and take over the servo output
alter vcalen dc = 0
alter rfknob = 1m

* Read the PTAT cell as the check against the transient
destroy all
op
let ptat_mv = 1000*v(xdut.xdac.ptat_p)
print ptat_mv

* Measure at each temperature that settings.spice lists
while index < measure
  if index = 0
    let temp_now = temp_measure_0
  else
    let temp_now = temp_measure_1
  end
  option temp=$&temp_now

  * Search KNOB for zero mean of OUTF - SRF over both static states
  let knob_low = 0
  let knob_high = supply
  let iteration = 0
  while iteration < 16
    let knob_try = (knob_low + knob_high)/2
    alter vfknob dc = $&knob_try
    let error_sum = 0
    foreach state 0 1
      let level = supply*$state
      alter vdin dc = $&level
      destroy all
      op
      let solved = 0
      let solved = v(vdd)
      if solved > 0
        let error_sum = error_sum + v(xdut.outf) - v(xdut.srf)
      else
        echo "cal: operating point failed at KNOB $&knob_try"
        let ok = 0
      end
    end

    * Step down when OUTF leads, because a higher KNOB lowers SRF faster than OUTF
    if error_sum gt 0
      let knob_high = knob_try
    else
      let knob_low = knob_try
    end
    let iteration = iteration + 1
  end

  * Read both static states at the balance
  let knob_v = (knob_low + knob_high)/2
  alter vfknob dc = $&knob_v
  foreach state 0 1
    let level = supply*$state
    alter vdin dc = $&level
    destroy all
    op
    let term_$state = i(vterm)
    let rn_$state = v(xdut.xcore.xrep.rn)
    let out_$state = v(out)
    let follower_$state = @m.xdut.xcore.xrep.xmf.msky130_fd_pr__nfet_01v8[id]
    let balance_$state = v(xdut.outf) - v(xdut.srf)
  end
  let im_ma = 1000*(term_0 - term_1)
  let vrep_mv = 1000*(rn_0 - rn_1)
  let out_zero_v = out_0
  let out_one_v = out_1
  let follower_zero_ma = 1000*follower_0
  let follower_one_ma = 1000*follower_1
  let balance_mv = 500*(balance_0 + balance_1)
  echo "temperature = $&temp_now"
  print knob_v
  print balance_mv
  print out_zero_v
  print out_one_v
  print follower_zero_ma
  print follower_one_ma
  print im_ma
  print vrep_mv
  let index = index + 1
end
if ok = 0
  echo "cal: an operating point failed"
end
.endc
.end
