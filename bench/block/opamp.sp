* Op-amp block testbench
.include ../../spice/opamp.spice

* Miller capacitor width given to the sense cascode instance
.param ccas=56

* Draw the NB current from 0.3 V across poly, so it tracks the corners
vref ref 0 0.3
xrref ref refs 0 sky130_fd_pr__res_high_po_1p41 l=64
vrefs refs 0 0

* Hold OUT at 0.9 V through a DC-only loop, into a light and a heavy load
vcm inp 0 0.2
voset oset 0 0.9
vddl vddl 0 {vdd}
fnbl 0 nbl vrefs 1
xnbl nbl nbl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bfbl fbl 0 v = v(inp) + 0.2*(v(outl) - v(oset))
lbrkl fbl innl 1g
cbrkl innl acl 1
vacl acl 0 dc 0 ac 1
xl inp innl outl nbl vddl 0 opamp
xcll outl 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
vddh vddh 0 {vdd}
fnbh 0 nbh vrefs 1
xnbh nbh nbh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bfbh fbh 0 v = v(inp) + 0.2*(v(outh) - v(oset))
lbrkh fbh innh 1g
cbrkh innh ach 1
vach ach 0 dc 0 ac 1
xh inp innh outh nbh vddh 0 opamp
xclh outh 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Model the sense cascode loop
* The loop-gain copy keeps the cascode drain on VDD and is broken at INN. Its INP sits behind the 44 kohm and 2 pF tail filter, as at the top level, because the pair's input capacitance couples INN into that node.
vddc vddc 0 {vdd}
isink 0 gsink 1.5m
xsinkd gsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9
vtaila taila 0 0.2
xrtaila taila inpa 0 sky130_fd_pr__res_high_po_0p35 l=44.4
xctaila inpa 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
fnba 0 nba vrefs 1
xnba nba nba 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa inpa inna casga nba vddc 0 opamp ccw={ccas}
lbrka sdrna inna 1g
cbrka inna aca 1
vaca aca 0 dc 0 ac 1
xcasa vddc casga sdrna 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xsinka sdrna gsink 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9

* Start two copies with the cascode drain switched off, one with INP held at 0.2 V and one behind the tail filter
vsw sw 0 pulse({vdd} 0 2u 1n 1n 10u 20u)
vinpr inpr 0 0.2
fnbr 0 nbr vrefs 1
xnbr nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr inpr sdrnr casgr nbr vddc 0 opamp ccw={ccas}
xswr cdrnr sw vddc vddc sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=209.8 ps=230.78
xcasr cdrnr casgr sdrnr 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xsinkr sdrnr gsink 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9
vtailf tailf 0 0.2
xrtailf tailf inpf 0 sky130_fd_pr__res_high_po_0p35 l=44.4
xctailf inpf 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
fnbf 0 nbf vrefs 1
xnbf nbf nbf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf inpf sdrnf casgf nbf vddc 0 opamp ccw={ccas}
xswf cdrnf sw vddc vddc sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=209.8 ps=230.78
xcasf cdrnf casgf sdrnf 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xsinkf sdrnf gsink 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9

.control
set width=200

* Start the worst figures from marks no case gives
let gain_min = 1e6
let gbw_min = 1e12
let gbw_max = 0
let pm_min = 1e6
let vos_max = 0
let pair_margin = 1e6
let tail_margin = 1e6
let idd_ua = 0

* Sweep the input common mode
let cms = vector(3)
let cms[0] = 0.05
let cms[1] = 0.2
let cms[2] = 0.4
let k = 0
while k < 3
  let cmv = cms[k]
  alter vcm dc = $&cmv
  let tagn = floor(cmv*1000 + 0.5)
  set tag = $&tagn
  echo open-loop runs at $tag mV common mode

  * Check that the pair and the tail stay saturated
  op
  let vsd_p1 = v(xl.tail) - v(xl.n1)
  let vsd_p2 = v(xl.tail) - v(xl.nm)
  let vdsat_p1 = @m.xl.xp1.msky130_fd_pr__pfet_01v8[vdsat]
  let vdsat_p2 = @m.xl.xp2.msky130_fd_pr__pfet_01v8[vdsat]
  let vsd_t = v(vddl) - v(xl.tail)
  let vdsat_t = @m.xl.xpt.msky130_fd_pr__pfet_01v8[vdsat]
  let m1 = (vsd_p1 - abs(vdsat_p1))*1000
  let m2 = (vsd_p2 - abs(vdsat_p2))*1000
  let mp = m1
  if m2 < m1
    let mp = m2
  end
  let mt = (vsd_t - abs(vdsat_t))*1000
  let vos = (v(innl) - v(inp))*1e6
  echo "pair_margin_mv_cm$tag = $&mp"
  echo "tail_margin_mv_cm$tag = $&mt"
  echo "vos_uv_cm$tag = $&vos"
  if mp < pair_margin
    let pair_margin = mp
  end
  if mt < tail_margin
    let tail_margin = mt
  end
  if abs(vos) > vos_max
    let vos_max = abs(vos)
  end
  if k = 1
    let idd_ua = -i(vddl)*1e6
  end

  * Measure gain, GBW and phase margin into each load
  ac dec 20 1 100meg
  foreach load l h
    let aol = -v(out$load)/v(inn$load)
    let aol_db = db(aol)
    let aol_ph = 180 + cph(aol)*180/pi
    let gain = aol_db[0]
    meas ac gbw when aol_db=0
    meas ac ph find aol_ph at=gbw
    let gbw_mhz = gbw/1e6
    echo "gain_db_$load$tag = $&gain"
    echo "gbw_mhz_$load$tag = $&gbw_mhz"
    echo "pm_deg_$load$tag = $&ph"
    if gain < gain_min
      let gain_min = gain
    end
    if gbw_mhz < gbw_min
      let gbw_min = gbw_mhz
    end
    if gbw_mhz > gbw_max
      let gbw_max = gbw_mhz
    end
    if ph < pm_min
      let pm_min = ph
    end
  end
  destroy all
  let k = k + 1
end

* Open the sense cascode loop at INN
echo loop gain of the sense cascode model
op
ac dec 20 1k 1g
let t = -v(sdrna)/v(inna)
let t_db = db(t)
let t_ph = 180 + cph(t)*180/pi
meas ac ugf when t_db=0
meas ac pm find t_ph at=ugf
let ugf_mhz = ugf/1e6
echo "cascode_ugf_mhz = $&ugf_mhz"
echo "cascode_pm_deg = $&pm"

* Switch the cascodes on at 2 us and time INN onto INP within 10 mV
* Shrink the loop breaks first, because their 1 GH and 1 F stall the transient.
echo recovery of the sense cascode model
alter lbrka = 1n
alter cbrka = 1f
alter lbrkl = 1n
alter cbrkl = 1f
alter lbrkh = 1n
alter cbrkh = 1f
tran 0.5n 3u 1.5u
let err_r = v(sdrnr) - v(inpr)
let err_f = v(sdrnf) - v(inpf)
meas tran r_hi when err_r=0.01 cross=last from=2u
meas tran r_lo when err_r=-0.01 cross=last from=2u
meas tran f_hi when err_f=0.01 cross=last from=2u
meas tran f_lo when err_f=-0.01 cross=last from=2u
let r_last = r_hi
if r_lo > r_hi
  let r_last = r_lo
end
let f_last = f_hi
if f_lo > f_hi
  let f_last = f_lo
end
let recovery_ns = (r_last - 2u)*1e9
let recovery_filtered_ns = (f_last - 2u)*1e9

* Print the worst figures
echo "gain_db = $&gain_min"
echo "gbw_mhz = $&gbw_min"
echo "gbw_max_mhz = $&gbw_max"
echo "pm_deg = $&pm_min"
echo "cm_pair_margin_mv = $&pair_margin"
echo "cm_tail_margin_mv = $&tail_margin"
echo "vos_sys_uv = $&vos_max"
echo "idd_ua = $&idd_ua"
echo "recovery_ns = $&recovery_ns"
echo "recovery_filtered_ns = $&recovery_filtered_ns"
.endc
.end
