core edge at the far-end termination
.include ../spice/core.spice
.include load.spice

.param vdd=1.8 vtt=0.93 rref=600
.param tbit=800p tedge=60p

* Pattern of two idle zeros, then five ones, five zeros, five ones and five zeros
.param tone1={2*tbit} tzero1={7*tbit} tone2={12*tbit} tzero2={17*tbit} tstop={22*tbit}

* Predriver levels at GP and GN
* The last predriver stage swings from VPR down by about 0.52 V. The bench
* sets VPR so that the one state's tail node sits at VRAIL, as the rail loop does.
.param vrail=0.10 swing=0.52 vpr0=0.95

* First-stage levels at S1P and S1N
* The first stage is CMOS and swings rail to rail, and its speed-up capacitors
* move GP and GN with it, so S1N and GP cross together.
.param s1high={vdd} s1low=0 tlead=0

* Sense current that calibration sets
* The DAC's RREF leg carries the sense current and holds RREF at VREF (0.9 V).
.param isense={0.9/rref}

.csparam supply={vdd}
.csparam vrail={vrail}
.csparam swing={swing}
.csparam vpr0={vpr0}
.csparam isense={isense}
.csparam tbit={tbit}
.csparam tone1={tone1}
.csparam tzero1={tzero1}
.csparam tone2={tone2}
.csparam tzero2={tzero2}
.csparam tstop={tstop}

* Supplies and board rails
vdd vdd 0 {vdd}
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* Switch gates through the predriver loads
* The operating points take the DC values, and the transient starts from the zero state.
vvpr vpr 0 {vpr0}
vdata data 0 dc 0 pwl(0 0 {tone1} 0 {tone1+tedge} 1 {tzero1} 1 {tzero1+tedge} 0
+ {tone2} 0 {tone2+tedge} 1 {tzero2} 1 {tzero2+tedge} 0)
vlead lead 0 dc 0 pwl(0 0 {tone1-tlead} 0 {tone1-tlead+tedge} 1 {tzero1-tlead} 1 {tzero1-tlead+tedge} 0
+ {tone2-tlead} 0 {tone2-tlead+tedge} 1 {tzero2-tlead} 1 {tzero2-tlead+tedge} 0)
bgp gpsource 0 v = v(vpr) - {swing}*(1 - v(data))
bgn gnsource 0 v = v(vpr) - {swing}*v(data)
rgp gpsource gp 40
rgn gnsource gn 40
bs1n s1nsource 0 v = {s1high} - ({s1high} - {s1low})*v(lead)
bs1p s1psource 0 v = {s1low} + ({s1high} - {s1low})*v(lead)
rs1n s1nsource s1n 100
rs1p s1psource s1p 100

* Tail bias from a diode-connected tail unit
itb 0 tb dc 1.5m
xtbdiode tb tb 0 0 sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2

* Replica tail current from a copy of one Rrep segment
* The DAC takes TR from its reference resistor, the same device as Rrep, so
* the replica swing holds at every resistor corner. A quarter of the replica
* current, 0.66 V across Rrep (4/9 of a segment), is 2.475 times the current
* of one segment at 0.15 V.
vseg segtop 0 0.15
xseg segtop segbottom 0 sky130_fd_pr__res_high_po_1p41 l=2.3
vsegsense segbottom 0 0
ftr 0 tr vsegsense 2.475

* Follower sink bias rising with absolute temperature, 1.2 mA at 27 C for eight sinks
bnf 0 nf i = 150u*(temper + 273.15)/300.15
xnfdiode nf nf 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6

* P-well bias currents
ipwell 0 pwell 10u
ipwellr 0 pwellr 1.25u

* Sense cascode held by an ideal amplifier
vsense sense 0 {vdd}
ecas casg 0 tailf sdrn 1000

* Servo output
vknob knob 0 {vdd/2}

xdut gp gn s1p s1n vpr out vtt tb tailf tr nf pwell pwellr knob casg sdrn sense outf srf vdd 0 core

* Pad, bond wire, line and far-end termination
cpout out 0 0.15p
xbw out pkg bondwire
xline pkg far line
rfar far vttboard 50

.control
* Declare the search state before the first analysis
let ok = 1
let solved = 0
let round = 0
let step = 0
let itail = 1.5m
let vpr_v = vpr0
let sense_a = 0
let knob_low = 0
let knob_high = 0
let knob_try = 0
let knob_v = 0
let iteration = 0
let error_sum = 0
let term_0 = 0
let term_1 = 0
let far_0 = 0
let far_1 = 0
let balance_0 = 0
let balance_1 = 0

* Calibrate the tail and balance the servo
* The one-state tail voltage, and with it the sense current, moves with KNOB,
* so both searches are repeated three times.
while round < 3
  echo "core: bias round $&round"

  * Scale the TB current until the sense unit carries isense in the one state
  alter vdata dc = 1
  alter vlead dc = 1
  let step = 0
  while step < 4
    alter itb dc = $&itail
    alter vvpr dc = $&vpr_v
    destroy all
    op
    let solved = 0
    let solved = v(vdd)
    if solved > 0
      let sense_a = -i(vsense)
      let itail = itail*isense/sense_a
      let vpr_v = vpr_v + vrail - v(tailf)
    else
      echo "core: operating point failed in the tail trim"
      let ok = 0
    end
    let step = step + 1
  end
  alter itb dc = $&itail
  alter vvpr dc = $&vpr_v

  * Search KNOB for zero mean of OUTF - SRF over both static states
  let knob_low = 0
  let knob_high = supply
  let iteration = 0
  while iteration < 16
    let knob_try = (knob_low + knob_high)/2
    alter vknob dc = $&knob_try
    let error_sum = 0
    foreach state 0 1
      alter vdata dc = $state
      alter vlead dc = $state
      destroy all
      op
      let solved = 0
      let solved = v(vdd)
      if solved > 0
        let error_sum = error_sum + v(outf) - v(srf)
      else
        echo "core: operating point failed at KNOB $&knob_try"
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
  alter vknob dc = $&knob_v
  let round = round + 1
end

* Read both static states at the balance
foreach state 0 1
  alter vdata dc = $state
  alter vlead dc = $state
  destroy all
  op
  let solved = 0
  let solved = v(vdd)
  if solved > 0
    let term_$state = i(vterm)
    let far_$state = v(far)
    let balance_$state = v(outf) - v(srf)
    if $state = 1
      let sense_a = -i(vsense)
    end
  else
    echo "core: operating point failed in static state $state"
    let ok = 0
  end
end
if ok = 0
  echo "core: an operating point failed"
  quit 1
end
let tb_ma = 1000*itail
let sense_ma = 1000*sense_a
let load_ma = 1000*(term_0 - term_1)
let balance_mv = 500*(balance_0 + balance_1)
let far_zero_v = far_0
let far_one_v = far_1
print knob_v vpr_v tb_ma sense_ma load_ma balance_mv far_zero_v far_one_v

* Stop on a railed servo or an untrimmed tail
if abs(balance_mv) gt 1
  echo "core: KNOB found no balance"
  quit 1
end
if abs(sense_a/isense - 1) gt 0.01
  echo "core: the tail trim did not converge"
  quit 1
end

* Run the pattern
echo "core: transient to $&tstop s"
destroy all
save v(far)
tran 1p $&tstop

* Read the settled levels in the fourth bit of the second runs
let from = tone2 + 3*tbit
let to = tone2 + 4*tbit
meas tran one_level avg v(far) from=$&from to=$&to
let from = tzero2 + 3*tbit
let to = tzero2 + 4*tbit
meas tran zero_level avg v(far) from=$&from to=$&to
let step_v = 0
let step_v = zero_level - one_level
if step_v le 0.1
  echo "core: no step between the settled levels"
  quit 1
end
let level20 = one_level + 0.2*step_v
let level80 = one_level + 0.8*step_v

* Time every edge from its source edge on
* The far-end voltage falls on a zero-to-one transition. Rise and fall name
* its own direction, as the link bench does.
foreach edge 1 2
  if $edge = 1
    let from_fall = tone1
    let from_rise = tzero1
  else
    let from_fall = tone2
    let from_rise = tzero2
  end
  meas tran fall80_$edge when v(far)=$&level80 fall=1 td=$&from_fall
  meas tran fall20_$edge when v(far)=$&level20 fall=1 td=$&from_fall
  meas tran rise20_$edge when v(far)=$&level20 rise=1 td=$&from_rise
  meas tran rise80_$edge when v(far)=$&level80 rise=1 td=$&from_rise
end
foreach name fall80_1 fall20_1 rise20_1 rise80_1 fall80_2 fall20_2 rise20_2 rise80_2
  let found = 0
  let found = $name
  if found le 0
    echo "core: measure $name failed"
    quit 1
  end
end

* Report the slower edge of each direction, then the slower of the two
let rise_ps = 1e12*max(rise80_1 - rise20_1, rise80_2 - rise20_2)
let fall_ps = 1e12*max(fall20_1 - fall80_1, fall20_2 - fall80_2)
let edge_ps = max(rise_ps, fall_ps)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "edge_ps = $&edge_ps"
.endc
.end
