rasdrv output stage against its model
* Run by bench/cal.tcl after bench/cal.sp and bench/cal_op.sp, in the same run
* folder, with the code and the KNOB balance in settings.spice.
.include header.spice
.include cells.spice
.include top.spice
.include load.spice
.include settings.spice
.include prbs7.spice

.param vtt=0.93
.param tbit=800p tedge=60p tdata=2n
.param tstop={tdata+147*tbit+2n}
.csparam supply={vdd}
.csparam vttboard={vtt}
.csparam tdata={tdata}
.csparam tbit={tbit}
.csparam tstop={tstop}

* Supplies and board rails
vdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* PRBS7 data through 50 ohm and the pad, with a DC source for the static states
vstate dinstate dinsrc 0
rdin dinstate din 50
cpdin din 0 0.15p

* Clock held low, reference and reference resistor
vclk clksrc 0 0
rclk clksrc clk 50
vvref vrefsrc 0 0.9
rvref vrefsrc vref 50
cpvref vref 0 0.15p
rrefext rref 0 {rref}
cprref rref 0 0.15p

* Code and enable at logic levels, calibration over
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vcalen calen 0 0

* Servo output held at the data-averaged balance
rfknob xdut.knob fknob 1m
vfknob fknob 0 {knob_balance}

* Driver
xdut din out vtt vref rref clk cmp code5 code4 code3 code2 code1 code0 calen vdd 0 rasdrv

* Pad, bond wire, line and far-end termination
cpout out 0 0.15p
xbw out pkg bondwire
xline pkg far line
rfar far vttboard 50

* Port probe at the pad, and a probe at the replica node for the follower's gain
iport 0 out dc 0 ac 1
irep 0 xdut.xcore.xrep.rn dc 0 ac 0

.control
* Declare the results before the first analysis, so that they outlast each "destroy all"
let ok = 1
let solved = 0
let points = 0
let bitvalue = 0
let level = 0
let index = 0
let resistance_sum = 0
let capacitance_sum = 0
let out_0 = 0
let out_1 = 0
let rn_0 = 0
let rn_1 = 0
let dummy_ma_0 = 0
let dummy_ma_1 = 0
let vtt_v = 0
let gain_sum = 0
let tail_end = 0
let dut_re = 0
let dut_im = 0
let load_re = 0
let load_im = 0
let aoc = 0

* Apply the code found
foreach bit 0 1 2 3 4 5
  let bitvalue = floor(code_found/2^$bit) - 2*floor(code_found/2^($bit+1))
  let level = supply*bitvalue
  alter vcode$bit dc = $&level
end

* Read each static state: levels, tail current and port admittance
foreach state 0 1
  let level = supply*$state
  alter vstate dc = $&level
  destroy all
  op
  let solved = 0
  let solved = v(vdd)
  if solved > 0
    let out_$state = v(out)
    let vtt_v = v(vtt)
    let rn_$state = v(xdut.xcore.xrep.rn)
    let dummy_ma_$state = -1000*i(vvtt)
  else
    echo "model: operating point failed in state $state"
    let ok = 0
  end

  * Take the load's current and the pad's off the probe current
  destroy all
  ac lin 3 20meg 300meg
  let points = 0
  let points = length(v(out))
  if points = 3
    let omega = 2*pi*frequency
    let ydut = (1 - i(l.xbw.lbw) - j(omega*0.15e-12)*v(out))/v(out)
    let yload = (i(l.xbw.lbw) + j(omega*0.15e-12)*v(out))/v(out)
    let resistance_sum = resistance_sum + 1/real(ydut[0])
    let capacitance_sum = capacitance_sum + real(imag(ydut[2])/omega[2])
    let dut_re = real(ydut[0])
    let dut_im = imag(ydut[0])
    let load_re = real(yload[0])
    let load_im = imag(yload[0])
  else
    echo "model: AC analysis failed in state $state"
    let ok = 0
  end

  * Drive the replica node and take the follower's open-circuit gain
  alter iport ac = 0
  alter irep ac = 1
  ac lin 3 20meg 300meg
  let points = 0
  let points = length(v(out))
  if points = 3
    let ydut = dut_re + j(dut_im)
    let yload = load_re + j(load_im)
    let aoc = mag(v(out)[0]/v(xdut.xcore.xrep.rn)[0]*(ydut + yload)/ydut)
    let gain_sum = gain_sum + aoc
  else
    echo "model: AC analysis of the follower failed in state $state"
    let ok = 0
  end
  alter irep ac = 0
  alter iport ac = 1
end

* Print the block figures that the model takes
if ok > 0
  let tail_ma = dummy_ma_0
  let vrep_mv = 1000*(rn_0 - rn_1)
  let out_zero_v = out_0
  let out_one_v = out_1
  let rout_ohm = resistance_sum/2
  let cout_pf = 1e12*capacitance_sum/2
  let follower_gain = gain_sum/2
  echo "tail_ma = $&tail_ma"
  echo "vrep_mv = $&vrep_mv"
  echo "out_zero_v = $&out_zero_v"
  echo "out_one_v = $&out_one_v"
  echo "rout_ohm = $&rout_ohm"
  echo "cout_pf = $&cout_pf"
  echo "vtt_v = $&vtt_v"
  echo "follower_gain = $&follower_gain"
end

* Read the tail current at both ends of the DAC for the records of every code
alter vstate dc = 0
foreach end 0 63
  foreach bit 0 1 2 3 4 5
    let bitvalue = floor($end/2^$bit) - 2*floor($end/2^($bit+1))
    let level = supply*bitvalue
    alter vcode$bit dc = $&level
  end
  destroy all
  op
  let solved = 0
  let solved = v(vdd)
  if solved > 0
    let tail_end = -1000*i(vvtt)
    echo "tail_code{$end}_ma = $&tail_end"
  else
    echo "model: operating point failed at code $end"
    let ok = 0
  end
end
foreach bit 0 1 2 3 4 5
  let bitvalue = floor(code_found/2^$bit) - 2*floor(code_found/2^($bit+1))
  let level = supply*bitvalue
  alter vcode$bit dc = $&level
end

* Run the data pattern from the zero state
alter iport ac = 0
tran 5p $&tstop 0 10p
echo "tbit $&tbit" > model_info.txt
echo "tstart $&tdata" >> model_info.txt
echo "settling 20" >> model_info.txt
wrdata far_transistor.txt v(far)
wrdata gp.txt v(xdut.gp)
wrdata rn.txt v(xdut.xcore.xrep.rn)
if ok = 0
  echo "model: a run failed"
end
.endc
.end
