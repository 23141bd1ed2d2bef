rasdrv startup: supply ramp with the clock held
.include ../spice/rasdrv.spice
.include load.spice

.param vdd=1.8 vtt=0.93 rref=600 bitrate=1.25e9
.param tramp=10u tstop=40u
.csparam tramp={tramp}
.csparam tstop={tstop}

* Supply ramp, board rails present from the start
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* Data and clock held low
vdin dinsrc 0 0
rdin dinsrc din 50
cpdin din 0 0.15p
vclk clksrc 0 0
rclk clksrc clk 50
cpclk clk 0 0.15p

* Code 32 with CALEN high, as the logic holds them in reset
vhigh codehigh 0 pwl(0 0 {tramp} {vdd})
rcode5 codehigh code5 500
rcode4 code4 0 500
rcode3 code3 0 500
rcode2 code2 0 500
rcode1 code1 0 500
rcode0 code0 0 500
rcalen codehigh calen 500

* Reference and reference resistor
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

.control
save v(xdut.tb) v(xdut.nb) v(xdut.nf) v(xdut.vpr) v(xdut.knob) v(out)
tran 20n $&tstop

* Find the last exit from each node's band after the ramp
* A node that moves by more than half its band over the last 10 us has not
* settled inside the run, so settle_us is then withheld and the row fails.
let samples = length(time)
let last = samples - 1
let tcheck = tstop - 10u
let latest = tramp
let unsettled = 0
foreach node xdut.tb xdut.nb xdut.nf xdut.vpr xdut.knob out
  let wave = v($node)
  let final = wave[last]
  let band = abs(final)/100
  if band lt 2m
    let band = 2m
  end
  let movement = vecmax(abs(wave - final)*(time gt tcheck))
  if movement gt band/2
    echo "startup: $node moves by $&movement V in the last 10 us"
    let unsettled = unsettled + 1
  end
  let outside = abs(wave - final) gt band
  let exit = vecmax(time*outside)
  if exit gt latest
    let latest = exit
  end
  echo "startup: $node ends at $&final V, last outside its band at $&exit s"
end

* Settling time after the ramp
if unsettled eq 0
  let settle_us = 1e6*(latest - tramp)
  print settle_us
else
  echo "startup: $&unsettled nodes have not settled, so settle_us is not printed"
end
.endc
.end
