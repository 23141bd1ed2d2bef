rasdrv output match at the package node
* Run by bench/cal.tcl after bench/cal.sp, in the same run folder, with the
* code that the calibration logic found in settings.spice.
.include header.spice
.include cells.spice
.include top.spice
.include load.spice
.include settings.spice

.param vtt=0.93 rterm=51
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

* Servo output held by the bench for the AC runs
rfknob xdut.knob fknob 1m
vfknob fknob 0 0

* Driver
xdut din out vtt vref rref clk cmp code5 code4 code3 code2 code1 code0 calen vdd 0 rasdrv

* Pad, bond wire and DC termination
* The line is replaced by its DC resistance of 1 ohm, so the termination
* removed from the port impedance is 51 ohm.
cpout out 0 0.15p
xbw out pkg bondwire
rline pkg far 1
rfar far vttboard 50

* Vertical NPN of the main follower's source, p-well and deep n-well
* A kit NPN with the follower's source area sees the follower's base-emitter
* voltage through ideal copies, so it shows the collector current into VDD
* without loading the circuit.
ebase npnbase 0 xdut.pwell 0 1
eemitter npnemitter 0 out 0 1
vnpn vdd npncollector 0
* The kit's mult only scales the device's mismatch, so m sets the area.
xnpn npncollector npnbase npnemitter 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=40

* Inject the test current at the package node
iport 0 pkg dc 0 ac 1

.control
* Declare the search state before the first analysis
* Vectors made before it live in the constant plot and outlast each
* "destroy all" below.
let ok = 1
let solved = 0
let points = 0
let code = 0
let level = 0
let bitvalue = 0
let run_code = 0
let offset = 0
let knob_low = 0
let knob_high = 0
let knob_try = 0
let knob_v = 0
let iteration = 0
let error_sum = 0

* Clear port files from an earlier run
foreach name zero one low_zero low_one high_zero high_one
  echo "" > z_{$name}.txt
end

* Judge the code that the calibration transient found
let code = code_found
print code

* Release calibration and hold the servo output
alter vcalen = 0
alter rfknob = 1m

* Run the code found and 6 LSB either side
foreach run code low high
  strcmp is_code "$run" "code"
  strcmp is_low "$run" "low"
  if $is_code = 0
    let offset = 0
    set prefix = ""
  else
    if $is_low = 0
      let offset = -6
      set prefix = "low_"
    else
      let offset = 6
      set prefix = "high_"
    end
  end
  let run_code = code + offset
  if run_code lt 0
    let run_code = 0
  end
  if run_code gt 63
    let run_code = 63
  end
  foreach bit 0 1 2 3 4 5
    let bitvalue = floor(run_code/2^$bit) - 2*floor(run_code/2^($bit+1))
    let level = supply*bitvalue
    alter vcode$bit = level
  end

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
        echo "s22: operating point failed at KNOB $&knob_try"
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
  let knob_v = (knob_low + knob_high)/2
  alter vfknob dc = $&knob_v
  echo "s22: run $run at code $&run_code"
  let knob_{$prefix}v = knob_v
  print knob_{$prefix}v

  * Measure each static data state at that KNOB
  foreach state zero one
    strcmp differs "$state" "one"
    if $differs = 0
      alter vdin dc = $&supply
    else
      alter vdin dc = 0
    end
    set portfile = z_{$prefix}{$state}.txt

    * Read the bias point
    destroy all
    op
    let solved = 0
    let solved = v(vdd)
    if solved > 0
      let out_{$prefix}{$state}_v = v(out)
      let gate_margin_{$prefix}{$state}_mv = 1000*(v(vdd) - v(xdut.xcore.xrep.rn))
      let follower_{$prefix}{$state}_vgs_v = v(xdut.xcore.xrep.rn) - v(out)
      let tail_{$prefix}{$state}_v = v(xdut.xcore.xout.tail)
      let vpr_{$prefix}{$state}_v = v(xdut.vpr)
      let switch_vds = abs(@m.xdut.xcore.xout.xsw_out.msky130_fd_pr__nfet_01v8[vds])
      let switch_vdsat = @m.xdut.xcore.xout.xsw_out.msky130_fd_pr__nfet_01v8[vdsat]
      if $differs = 0
        let switch_{$prefix}{$state}_vds_v = switch_vds
        let switch_{$prefix}{$state}_vdsat_v = switch_vdsat
      else
        let switch_{$prefix}{$state}_vds_v = abs(@m.xdut.xcore.xout.xsw_dum.msky130_fd_pr__nfet_01v8[vds])
        let switch_{$prefix}{$state}_vdsat_v = @m.xdut.xcore.xout.xsw_dum.msky130_fd_pr__nfet_01v8[vdsat]
      end
      let follower_{$prefix}{$state}_ma = 1000*abs(@m.xdut.xcore.xrep.xmf.msky130_fd_pr__nfet_01v8[id])
      let follower_{$prefix}{$state}_inv_gm = 1/@m.xdut.xcore.xrep.xmf.msky130_fd_pr__nfet_01v8[gm]
      let pwell_{$prefix}{$state}_v = v(xdut.pwell) - v(out)
      let junction_{$prefix}{$state}_ua = 1e6*(@m.xdut.xcore.xrep.xmf.msky130_fd_pr__nfet_01v8[ibs] + @m.xdut.xcore.xrep.xmf.msky130_fd_pr__nfet_01v8[ibd])
      let npn_{$prefix}{$state}_ua = 1e6*i(vnpn)
      let knob_{$prefix}{$state}_ma = 1000*abs(@m.xdut.xcore.xrep.xknob.msky130_fd_pr__nfet_01v8[id])
      print out_{$prefix}{$state}_v tail_{$prefix}{$state}_v vpr_{$prefix}{$state}_v
      print switch_{$prefix}{$state}_vds_v switch_{$prefix}{$state}_vdsat_v
      print follower_{$prefix}{$state}_ma follower_{$prefix}{$state}_inv_gm follower_{$prefix}{$state}_vgs_v gate_margin_{$prefix}{$state}_mv
      print pwell_{$prefix}{$state}_v junction_{$prefix}{$state}_ua npn_{$prefix}{$state}_ua knob_{$prefix}{$state}_ma
    else
      echo "s22: operating point failed in the $state state"
      let ok = 0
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
end
if ok = 0
  echo "s22: a run failed"
end
.endc
.end
