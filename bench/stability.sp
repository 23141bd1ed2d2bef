rasdrv loop stability
* Run by bench/cal.tcl after bench/cal.sp, in the same run folder, with the
* code that the calibration logic found in settings.spice. The top level is
* wired here again so that each op-amp drives its gate through a Tian probe.
.include header.spice
.include cells.spice
.include load.spice
.include settings.spice

.param vtt=0.93
.csparam supply={vdd}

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

* Code and calibration enable
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vcalen calen 0 {vdd}

* Top-level wiring, each op-amp output driving its gate through a Tian probe
xpre din calen pg gp gn s1p s1n vpr nb vdd 0 predriver
xcore gp gn s1p s1n vpr out vtt tb tailf tr nf pwell pwellr knob casg sdrn sense outf srf vdd 0 core
xservo srf outf drive_knob nb vdd 0 opamp ccw=90
xrefamp refp refn drive_refg nboot vdd 0 opamp
xcasamp vrail sdrn drive_casg nb vdd 0 opamp ccw=56
xrailamp tailf vrail drive_pg nb vdd 0 opamp ccw=150
xdac code0 code1 code2 code3 code4 code5 calen vref refp refn refg sense rref tb tr nb nboot nf vrail pwell pwellr vpr vdd 0 dac
xcmp clk rref vref cmp vdd 0 strongarm

* Tian probes
vprobe_knob knob drive_knob dc 0 ac 0
iprobe_knob 0 drive_knob dc 0 ac 0
vprobe_refg refg drive_refg dc 0 ac 0
iprobe_refg 0 drive_refg dc 0 ac 0
vprobe_casg casg drive_casg dc 0 ac 0
iprobe_casg 0 drive_casg dc 0 ac 0
vprobe_pg pg drive_pg dc 0 ac 0
iprobe_pg 0 drive_pg dc 0 ac 0

* Pad, bond wire, line and far-end termination
cpout out 0 0.15p
xbw out pkg bondwire
xline pkg far line
rfar far vttboard 50

.control
save rref vref knob drive_knob refg drive_refg casg drive_casg pg drive_pg
save vprobe_knob#branch vprobe_refg#branch vprobe_casg#branch vprobe_pg#branch

* Apply the code that the calibration transient found
let code = code_found
foreach bit 0 1 2 3 4 5
  let bitvalue = floor(code/2^$bit) - 2*floor(code/2^($bit+1))
  let level = supply*bitvalue
  alter vcode$bit dc = $&level
end
print code

* Loops, their gates and the CALEN level that makes each one work
set loops = ( cascode servo reference rail )
set nets = ( casg knob refg pg )
set calibrating = ( 1 0 0 0 )

* Worst figures and how many went into each
let servo_pm = 1e6
let servo_ugf = 1e12
let servo_gain = 0
let loops_pm = 1e6
let servo_count = 0
let loops_count = 0

* Open each loop by Tian's two runs in both data states
let level = 0
foreach state zero one
  alter vdin dc = $&level
  foreach index 1 2 3 4
    set net = $nets[$index]
    let enable = $calibrating[$index]*supply
    alter vcalen dc = $&enable

    * Record where the servo holds the knob
    if $index = 2
      op
      echo "servo_knob_v_$state = $&v(knob)"
    end

    * Inject voltage, then current
    alter vprobe_$net acmag = 1
    ac dec 20 1 1g
    let drive = v(drive_$net)
    let gate = v($net)
    set voltage_run = $curplot
    alter vprobe_$net acmag = 0
    alter iprobe_$net acmag = 1
    ac dec 20 1 1g
    alter iprobe_$net acmag = 0

    * Combine the two runs
    let tv = -{$voltage_run}.drive/{$voltage_run}.gate
    let ti = (1 + i(vprobe_$net))/(-i(vprobe_$net))
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loop_gain)
    let gain = mag(loop_gain)
    let phase = cph(loop_gain)*180/pi

    * Take the margin at the first and last unity crossings
    * A failed measure keeps the value it had, so each starts from a mark that no crossing gives.
    let unity_hz = -1
    let unity_last_hz = -1
    let phase_deg = 0
    let phase_last_deg = 0
    let gain_10mhz = 0
    meas ac unity_hz when gain_db=0
    meas ac unity_last_hz when gain_db=0 cross=last
    meas ac phase_deg find phase at=unity_hz
    meas ac phase_last_deg find phase at=unity_last_hz
    meas ac gain_10mhz find gain at=10meg
    let pm = -1e7
    let ugf_khz = 0
    if unity_hz > 0
      let pm = 180 + phase_deg
      if phase_last_deg < phase_deg
        let pm = 180 + phase_last_deg
      end

      * Count a loop whose gain is negative at 1 Hz as positive feedback, with a margin at or below zero.
      if phase[0] > 90
        let pm = pm - 360
      end
      let ugf_khz = unity_hz/1e3
      echo "$loops[$index]_pm_deg_$state = $&pm"
      echo "$loops[$index]_ugf_khz_$state = $&ugf_khz"
    else
      echo "$loops[$index] loop has no unity-gain crossing in the $state state"
    end

    * Fold into the worst figures
    if pm > -1e6
      if $index = 2
        echo "servo_gain_10mhz_$state = $&gain_10mhz"
        let servo_count = servo_count + 1
        if pm < servo_pm
          let servo_pm = pm
        end
        if ugf_khz < servo_ugf
          let servo_ugf = ugf_khz
        end
        if gain_10mhz > servo_gain
          let servo_gain = gain_10mhz
        end
      else
        let loops_count = loops_count + 1
        if pm < loops_pm
          let loops_pm = pm
        end
      end
    end
    destroy all
  end
  let level = supply
end

* Print the worst figures only when every loop was measured
if servo_count = 2
  echo "servo_pm_deg = $&servo_pm"
  echo "servo_ugf_khz = $&servo_ugf"
  echo "servo_gain_10mhz = $&servo_gain"
else
  echo "servo loop not measured in both states"
end
if loops_count = 6
  echo "loops_pm_deg = $&loops_pm"
else
  echo "reference, cascode and rail loops not measured in both states"
end
.endc
.end
