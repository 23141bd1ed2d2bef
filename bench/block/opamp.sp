* Op-amp block testbench
.include ../../spice/opamp.spice

* Draw the NB current from 0.3 V across poly, so it tracks the corners
vref ref 0 0.3
xrref ref refs 0 sky130_fd_pr__res_high_po w=1 l=45
vrefs refs 0 0

* Hold OUT at oset through a DC-only loop for the open-loop runs
vddol vddol 0 {vdd}
fnbol 0 nbol vrefs 1
xnbol nbol nbol 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcm cm 0 0.2
rinol cm inpol 50k
cinol inpol 0 1p
voset oset 0 0.9
bfbol fbol 0 v = v(cm) + 0.2*(v(outol) - v(oset))
lbrk fbol innol 1g
cbrk innol acol 1
vacol acol 0 dc 0 ac 1
xol inpol innol outol nbol vddol 0 opamp
xclol outol 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Close unity followers at 0.4 V with light and heavy loads
vddf vddf 0 {vdd}
vinf inf 0 0.4
rinf inf inpf 50k
cinf inpf 0 1p
fnbf1 0 nbf1 vrefs 1
xnbf1 nbf1 nbf1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1 inpf fbf1 outf1 nbf1 vddf 0 opamp
vif1 fbf1 outf1 dc 0 ac 0
iif1 0 outf1 dc 0 ac 0
xclf1 outf1 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
fnbf5 0 nbf5 vrefs 1
xnbf5 nbf5 nbf5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf5 inpf fbf5 outf5 nbf5 vddf 0 opamp
vif5 fbf5 outf5 dc 0 ac 0
iif5 0 outf5 dc 0 ac 0
xclf5 outf5 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* Drive a pass device as in the reference loop, with a stepped input
vdds vdds 0 {vdd}
vdda vdda 0 {vdd}
vins ins 0 pulse(0.05 0.4 2u 50n 50n 8u 20u)
rins ins inps 50k
cins inps 0 1p
fnbs 0 nbs vrefs 1
xnbs nbs nbs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs inps srcs outs nbs vdds 0 opamp
vis gates outs dc 0 ac 0
iis 0 outs dc 0 ac 0
xpass vdda gates srcs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs srcs 0 0 sky130_fd_pr__res_high_po w=1 l=45
xcls outs 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

.control
set width=200

* Sweep the input common mode for headroom and open-loop gain
echo open-loop runs at 50, 200 and 400 mV common mode
set gain_min = 1000
let cms = vector(3)
let cms[0] = 0.05
let cms[1] = 0.2
let cms[2] = 0.4
let k = 0
while k < 3
  let v0 = cms[k]
  alter vcm dc = $&v0
  op
  let vtail = v(xol.tail)
  let vsd_p1 = v(xol.tail) - v(xol.n1)
  let vsd_p2 = v(xol.tail) - v(xol.nm)
  let vsd_pair = vsd_p1
  if vsd_p2 < vsd_p1
    let vsd_pair = vsd_p2
  end
  let vsd_tail = v(vddol) - v(xol.tail)
  let vdsat_tail = @m.xol.xpt.msky130_fd_pr__pfet_01v8[vdsat]
  let vdsat_pair = @m.xol.xp2.msky130_fd_pr__pfet_01v8[vdsat]
  let tagn = floor(v0*1000 + 0.5)
  let vos_mv = (v(innol) - v(inpol))*1000
  set tag = $&tagn
  echo "vtail_cm$tag = $&vtail"
  echo "vsd_tail_cm$tag = $&vsd_tail"
  echo "vdsat_tail_cm$tag = $&vdsat_tail"
  echo "vsd_pair_cm$tag = $&vsd_pair"
  echo "vdsat_pair_cm$tag = $&vdsat_pair"
  echo "vos_mv_cm$tag = $&vos_mv"
  ac dec 20 1 100meg
  let aol = -v(outol)/v(innol)
  let gain_db = db(aol[0])
  let aol_db = db(aol)
  meas ac gbw_hz when aol_db=0
  let gbw_mhz = gbw_hz/1e6
  echo "gain_db_cm$tag = $&gain_db"
  if gain_db < $gain_min
    set gain_min = $&gain_db
  end
  if $tag = 200
    set gbw_mid = $&gbw_mhz
  end
  echo "gbw_mhz_cm$tag = $&gbw_mhz"
  let k = k + 1
end

* Measure gain at the ends of the output range
echo open-loop runs at OUT = 0.45 V and VDD - 0.3 V
alter vcm dc = 0.2
alter voset dc = 0.45
ac dec 20 1 100meg
let aol = -v(outol)/v(innol)
let gain_db = db(aol[0])
echo "gain_db_out450 = $&gain_db"
if gain_db < $gain_min
  set gain_min = $&gain_db
end
op
let vtop = v(vddol) - 0.3
alter voset dc = $&vtop
ac dec 20 1 100meg
let aol = -v(outol)/v(innol)
let gain_db = db(aol[0])
echo "gain_db_out_top = $&gain_db"
if gain_db < $gain_min
  set gain_min = $&gain_db
end
echo "gain_db = $gain_min"
echo "gbw_mhz = $gbw_mid"

* Measure each loop gain with a Tian probe
echo loop gain of the followers and the pass-device loop
alter vif1 acmag = 1
alter vif5 acmag = 1
alter vis acmag = 1
ac dec 20 1 1g
let vout1 = v(outf1)
let vfb1 = v(fbf1)
let vout5 = v(outf5)
let vfb5 = v(fbf5)
let vouts = v(outs)
let vfbs = v(gates)
set tianv = $curplot
alter vif1 acmag = 0
alter vif5 acmag = 0
alter vis acmag = 0
alter iif1 acmag = 1
alter iif5 acmag = 1
alter iis acmag = 1
ac dec 20 1 1g
let tv = -{$tianv}.vout1/{$tianv}.vfb1
let ti = (1 + i(vif1))/(-i(vif1))
let t1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -{$tianv}.vout5/{$tianv}.vfb5
let ti = (1 + i(vif5))/(-i(vif5))
let t5 = (tv*ti - 1)/(tv + ti + 2)
let tv = -{$tianv}.vouts/{$tianv}.vfbs
let ti = (1 + i(vis))/(-i(vis))
let ts = (tv*ti - 1)/(tv + ti + 2)
let t1db = db(t1)
let t1ph = cph(t1)*180/pi
let t5db = db(t5)
let t5ph = cph(t5)*180/pi
let tsdb = db(ts)
let tsph = cph(ts)*180/pi
meas ac ugf_0p1 when t1db=0
meas ac ph_0p1 find t1ph at=ugf_0p1
meas ac ugf_0p5 when t5db=0
meas ac ph_0p5 find t5ph at=ugf_0p5
meas ac ugf_pass when tsdb=0
meas ac ph_pass find tsph at=ugf_pass
let pm = 180 + ph_0p1
echo "pm_deg_0p1 = $&pm"
let pm = 180 + ph_0p5
echo "pm_deg_0p5 = $&pm"
let pm = 180 + ph_pass
echo "pm_deg_pass = $&pm"
let lg = t1db[0]
echo "loop_db_0p1 = $&lg"
let lg = tsdb[0]
echo "loop_db_pass = $&lg"

* Settle the pass-device loop after 0.35 V input steps
echo transient of the pass-device loop
* Shrink the open-loop break first, because its 1 GH and 1 F stall the transient.
alter lbrk = 1n
alter cbrk = 1f
tran 5n 20u
* Take the supply current of one op-amp from the two followers on vddf.
meas tran idd_a avg i(vddf) from=1u to=2u
let idd_ua = -idd_a*1e6/2
echo "idd_ua = $&idd_ua"
meas tran out_lo find v(outs) at=1.9u
meas tran out_hi find v(outs) at=10u
meas tran out_end find v(outs) at=19.9u
meas tran out_max max v(outs) from=2u to=10u
meas tran out_min min v(outs) from=10.05u to=19.9u
let step_v = out_hi - out_lo
let band = 0.01*step_v
let up_level = out_hi - band
let down_level = out_end + band
meas tran t_up when v(outs)=up_level cross=last from=2u to=10u
meas tran t_down when v(outs)=down_level cross=last from=10.05u to=19.9u
let settle_up_us = (t_up - 2u)*1e6
let settle_down_us = (t_down - 10.05u)*1e6
let overshoot_up_mv = (out_max - out_hi)*1000
let overshoot_down_mv = (out_end - out_min)*1000
echo "step_v = $&step_v"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "overshoot_up_mv = $&overshoot_up_mv"
echo "overshoot_down_mv = $&overshoot_down_mv"
.endc
.end
