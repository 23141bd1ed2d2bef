rasdrv output match at the package node
.include ../spice/rasdrv.spice
.include load.spice

.param vdd=1.8 vtt=0.82 rref=600 bitrate=1.25e9
.param rterm=51
.csparam supply={vdd}
.csparam rterm={rterm}

* Supplies and board rails
vdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* Static data through 50 ohm and the pad
vdin dinsrc 0 0
rdin dinsrc din 50
cpdin din 0 0.15p

* Clock held low, reference and reference resistor
vclk clksrc 0 0
rclk clksrc clk 50
vvref vrefsrc 0 0.9
rvref vrefsrc vref 50
cpvref vref 0 0.15p
rrefext rref 0 {rref}
cprref rref 0 0.15p

* Code and calibration enable at logic levels
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vcalen calen 0 {vdd}

* Driver
xdut din out vtt vref rref clk cmp code5 code4 code3 code2 code1 code0 calen vdd 0 rasdrv

* Pad, bond wire and DC termination
* The line is replaced by its DC resistance of 1 ohm, so the termination
* removed from the port impedance is 51 ohm.
cpout out 0 0.15p
xbw out pkg bondwire
rline pkg far 1
rfar far vttboard 50

* Inject the test current at the package node
iport 0 pkg dc 0 ac 1

.control
let ok = 1
let solved = 0
let points = 0
let code = 0
let weight = 32
let trial = 0
let level = 0
let bitvalue = 0

* Clear port files from an earlier run
echo "" > z_zero.txt
echo "" > z_one.txt

* Search the code as the SAR does
* DIN is held high so that the tail is calibrated in the one state.
alter vdin = supply
while weight >= 1
  let trial = code + weight
  foreach bit 0 1 2 3 4 5
    let bitvalue = floor(trial/2^$bit) - 2*floor(trial/2^($bit+1))
    let level = supply*bitvalue
    alter vcode$bit = level
  end
  destroy all
  op
  let solved = 0
  let solved = v(vdd)
  if solved > 0
    if v(rref) < v(vref)
      let code = trial
    end
  else
    echo "s22: operating point failed at trial code $&trial"
    let ok = 0
  end
  let weight = weight/2
end

* Apply the code and release calibration
foreach bit 0 1 2 3 4 5
  let bitvalue = floor(code/2^$bit) - 2*floor(code/2^($bit+1))
  let level = supply*bitvalue
  alter vcode$bit = level
end
alter vcalen = 0
if ok > 0
  print code
end

* Measure each static data state
foreach state zero one
  if ok > 0
    strcmp differs "$state" "one"
    if $differs = 0
      alter vdin = supply
      set portfile = z_one.txt
    else
      alter vdin = 0
      set portfile = z_zero.txt
    end

    * Read the bias point with the servo closed
    destroy all
    op
    let solved = 0
    let solved = v(vdd)
    if solved > 0
      let follower_ma_$state = 1000*@m.xdut.xrep.xmf.msky130_fd_pr__nfet_01v8[id]
      let follower_rgm_$state = 1/@m.xdut.xrep.xmf.msky130_fd_pr__nfet_01v8[gm]
      let rn_$state = v(xdut.xrep.rn)
      let out_$state = v(out)
      let tail_$state = v(xdut.xout.tail)
      let knob_$state = v(xdut.knob)
      let knob_ma_$state = 1000*@m.xdut.xrep.xknob.msky130_fd_pr__nfet_01v8[id]
      let outf_$state = v(xdut.outf)
      let srf_$state = v(xdut.srf)
      let servo_tail_$state = v(xdut.xservo.tail)
      print follower_ma_$state follower_rgm_$state rn_$state out_$state tail_$state
      print knob_$state knob_ma_$state outf_$state srf_$state servo_tail_$state
    else
      echo "s22: operating point failed in the $state state"
      let ok = 0
    end
  end

  * Remove the termination from the port impedance
  if ok > 0
    destroy all
    ac dec 50 10meg 1g
    let points = 0
    let points = length(v(pkg))
    if points > 100
      let zdut = v(pkg)*rterm/(rterm - v(pkg))
      wrdata $portfile zdut
    else
      echo "s22: AC analysis failed in the $state state"
      let ok = 0
    end
  end
end
.endc
.end
