* DAC block testbench
.include ../../spice/dac.spice
.include ../../spice/opamp.spice

* Tail drain in the one state, lower at the low supply
.param one_state_drain={vdd < 1.7 ? 0.13 : 0.17}

* Ramp the supplies over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_op vdd_op 0 pwl(0 0 10u {vdd})

* Reference through its pad
vref vref_src 0 0.9
rvref vref_src VREF 50
cpad_vref VREF 0 0.15p

* Reference op-amp
xop REFP REFN REFG NBOOT vdd_op 0 opamp

* Block and the replica's TR diode
xdac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CALEN VREF REFP REFN REFG SENSE RREF TB TR NB NBOOT NF VRAIL PWELL PWELLR VPR vdd 0 dac
vvpr VPR 0 0.95

* P-well resistors of the core, 40 kohm and 320 kohm to a source at 0.93 V
vpwsource pwsource 0 0.93
xrpw PWELL pwsource 0 sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr1 PWELLR pwr1 0 sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr2 pwr1 pwr2 0 sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr3 pwr2 pwr3 0 sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr4 pwr3 pwr4 0 sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr5 pwr4 pwr5 0 sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr6 pwr5 pwr6 0 sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr7 pwr6 pwr7 0 sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr8 pwr7 pwsource 0 sky130_fd_pr__res_high_po_0p35 l=35.4
vtr_meas TR tr_diode 0
xtrdiode tr_diode TR 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=61.16 ps=122.3

* Codes 0, 16, 32, 48 and 63 with CALEN low, then steps 32, 48, 32, 16 with CALEN high
vcode0 code0_src 0 pwl(0 0 13.2u 0 13.2005u {vdd} 13.5u {vdd} 13.5005u 0)
rcode0 code0_src CODE0 1k
vcode1 code1_src 0 pwl(0 0 13.2u 0 13.2005u {vdd} 13.5u {vdd} 13.5005u 0)
rcode1 code1_src CODE1 1k
vcode2 code2_src 0 pwl(0 0 13.2u 0 13.2005u {vdd} 13.5u {vdd} 13.5005u 0)
rcode2 code2_src CODE2 1k
vcode3 code3_src 0 pwl(0 0 13.2u 0 13.2005u {vdd} 13.5u {vdd} 13.5005u 0)
rcode3 code3_src CODE3 1k
vcode4 code4_src 0 pwl(0 0 12.3u 0 12.3005u {vdd} 12.6u {vdd} 12.6005u 0 12.9u 0 12.9005u {vdd}
+ 13.5u {vdd} 13.5005u 0 14.3u 0 14.3005u {vdd} 14.7u {vdd} 14.7005u 0 15.1u 0 15.1005u {vdd})
rcode4 code4_src CODE4 1k
vcode5 code5_src 0 pwl(0 0 12.6u 0 12.6005u {vdd} 15.1u {vdd} 15.1005u 0)
rcode5 code5_src CODE5 1k
vcalen calen_src 0 pwl(0 0 13.5u 0 13.5005u {vdd})
rcalen calen_src CALEN 1k

* Eight tail units with their drains in the one state
xtail0 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail1 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail2 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail3 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail4 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail5 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail6 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail7 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
vtail tail_drain 0 {one_state_drain}
ctb_wire TB 0 0.2p

* Sense unit, drain held like the tail
xsense sense_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
vsense_drain sense_drain 0 {one_state_drain}

* Copy the sense unit current into a sink on SENSE
* The sink stands in for the replica's cascode, and it drops out like that cascode once CALEN turns the mirror off.
fsense 0 sink_gate vsense_drain -1
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=203.8 ps=244.56
xsink sense_sink sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=203.8 ps=244.56
vsense_meas SENSE sense_sink 0

* Load NF with the follower sinks, drains near VTT
xsink0 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink1 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink2 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink3 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink4 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink5 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink6 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink7 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink8 nf_drain NF 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
vnf_drain nf_drain 0 0.93

* Load NB with two op-amp bias stacks
xstack0_0 stack0_top NB stack0_1 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack0_1 stack0_1 NB stack0_2 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack0_2 stack0_2 NB stack0_3 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack0_3 stack0_3 NB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vstack0 stack0_top 0 0.5
xstack1_0 stack1_top NB stack1_1 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack1_1 stack1_1 NB stack1_2 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack1_2 stack1_2 NB stack1_3 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstack1_3 stack1_3 NB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vstack1 stack1_top 0 0.5

* External reference resistor, pad and comparator input
vrref_meas RREF rref_res 0
rrref rref_res 0 {rref}
cpad_rref RREF 0 0.15p
xcmp_in 0 RREF 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.control
save v(TB) v(NB) v(NBOOT) v(NF) v(VRAIL) v(PWELL) v(PWELLR) v(REFP) v(REFN) v(REFG) v(SENSE) v(RREF) v(TR)
save i(vdd) i(vdd_op) i(vtail) i(vsense_meas) i(vrref_meas) i(vtr_meas)
save @m.xdac.xpass.msky130_fd_pr__nfet_01v8[id] @m.xdac.xnf.msky130_fd_pr__nfet_01v8[id]
echo "running the 15.5 us transient"
tran 1n 15.5u

let itail = -i(vtail) / 8

echo "checking the bias after the supply ramp"
meas tran tb_early find v(TB) at=11.8u
meas tran tb_late find v(TB) at=11.99u
let tb_drift_mv = (tb_late - tb_early) * 1e3
meas tran ipass find @m.xdac.xpass.msky130_fd_pr__nfet_01v8[id] at=12.29u
meas tran vrefp find v(REFP) at=12.29u
meas tran vrefn find v(REFN) at=12.29u
let iref_ua = ipass * 1e6
let vrefp_mv = vrefp * 1e3
let vrefn_error_mv = (vrefn - vrefp) * 1e3

echo "reading VRAIL and the follower bias NF at the end of the run"
* NF is read last because at ss_cold the reference is still coming up at 12.29 us.
meas tran vrail find v(VRAIL) at=15.49u
meas tran inf find @m.xdac.xnf.msky130_fd_pr__nfet_01v8[id] at=15.49u
let vrail_mv = vrail * 1e3
meas tran pwell find v(PWELL) at=15.49u
meas tran pwellr find v(PWELLR) at=15.49u
let pwell_mv = 1e3*(pwell - 0.93)
let pwellr_mv = 1e3*(pwellr - 0.93)
let nf_ua = inf * 1e6

echo "reading the tail unit at codes 0 to 63, CALEN low"
meas tran tail0 find itail at=12.29u
meas tran tail16 find itail at=12.59u
meas tran tail32 find itail at=12.89u
meas tran tail48 find itail at=13.19u
meas tran tail63 find itail at=13.49u
let tail0_ma = tail0 * 1e3
let tail32_ma = tail32 * 1e3
let tail63_ma = tail63 * 1e3
let lsb_ua = (tail48 - tail16) / 32 * 1e6

echo "interpolating the code for 1.5 mA a unit"
let target = 1.5e-3
let code_1p5ma = 16 * (target - tail0) / (tail16 - tail0)
if target gt tail16
  let code_1p5ma = 16 + 16 * (target - tail16) / (tail32 - tail16)
end
if target gt tail32
  let code_1p5ma = 32 + 16 * (target - tail32) / (tail48 - tail32)
end
if target gt tail48
  let code_1p5ma = 48 + 15 * (target - tail48) / (tail63 - tail48)
end

echo "reading TR and the supply at code 32, CALEN low"
meas tran itr find i(vtr_meas) at=12.89u
meas tran idd_low find i(vdd) at=12.89u
meas tran idd_op find i(vdd_op) at=12.89u
meas tran tb_v find v(TB) at=12.89u
meas tran tr_v find v(TR) at=12.89u
meas tran nb_v find v(NB) at=12.89u
meas tran nboot_v find v(NBOOT) at=12.89u
let tr_ua = itr * 1e6
let idd_ua = -idd_low * 1e6
let idd_opamp_ua = -idd_op * 1e6

echo "reading the half-LSB unit and the sense mirror, CALEN high"
meas tran tail32_cal find itail at=14.29u
let half_lsb = (tail32 - tail32_cal) / (lsb_ua * 1e-6)
meas tran isense16 find i(vsense_meas) at=15.49u
meas tran irref16 find i(vrref_meas) at=15.49u
meas tran isense32 find i(vsense_meas) at=15.09u
meas tran irref32 find i(vrref_meas) at=15.09u
meas tran isense48 find i(vsense_meas) at=14.69u
meas tran irref48 find i(vrref_meas) at=14.69u
meas tran idd_cal find i(vdd) at=15.09u
let mirror16_pct = (irref16 - isense16) / isense16 * 100
let mirror32_pct = (irref32 - isense32) / isense32 * 100
let mirror48_pct = (irref48 - isense48) / isense48 * 100
let idd_cal_ua = (-idd_cal - isense32 - irref32) * 1e6

echo "timing RREF after CALEN rises and RREF and the tail after each code step"
meas tran rref32 find v(RREF) at=14.295u
meas tran rref48 find v(RREF) at=14.695u
meas tran rref32_back find v(RREF) at=15.095u
meas tran rref16 find v(RREF) at=15.495u
meas tran tail48_cal find itail at=14.695u
meas tran tail32_back find itail at=15.095u
meas tran tail16_cal find itail at=15.495u
let rref_band = (rref48 - rref16) / 32 / 4
let tail_band = lsb_ua * 1e-6 / 4
let rref_band_mv = rref_band * 1e3
let rref_lsb_mv = rref_band_mv * 4
let step_up = (time gt 14.3u) * (time lt 14.695u)
let step_down = (time gt 14.7u) * (time lt 15.095u)
let step_swap = (time gt 15.1u) * (time lt 15.495u)
let rref_error = abs(v(RREF) - rref48) * step_up + abs(v(RREF) - rref32_back) * step_down + abs(v(RREF) - rref16) * step_swap
let tail_error = abs(itail - tail48_cal) * step_up + abs(itail - tail32_back) * step_down + abs(itail - tail16_cal) * step_swap
let step_calen = (time gt 13.5u) * (time lt 14.295u)
let calen_error = abs(v(RREF) - rref32) * step_calen
meas tran t_rref_calen when calen_error=$&rref_band cross=last from=13.5u to=14.295u
meas tran t_rref_up when rref_error=$&rref_band cross=last from=14.3u to=14.695u
meas tran t_rref_down when rref_error=$&rref_band cross=last from=14.7u to=15.095u
meas tran t_rref_swap when rref_error=$&rref_band cross=last from=15.1u to=15.495u
meas tran t_tail_up when tail_error=$&tail_band cross=last from=14.3u to=14.695u
meas tran t_tail_down when tail_error=$&tail_band cross=last from=14.7u to=15.095u
meas tran t_tail_swap when tail_error=$&tail_band cross=last from=15.1u to=15.495u
let rref_calen_ns = (t_rref_calen - 13.5u) * 1e9
let rref_up_ns = (t_rref_up - 14.3u) * 1e9
let rref_down_ns = (t_rref_down - 14.7u) * 1e9
let rref_swap_ns = (t_rref_swap - 15.1u) * 1e9
let tail_up_ns = (t_tail_up - 14.3u) * 1e9
let tail_down_ns = (t_tail_down - 14.7u) * 1e9
let tail_swap_ns = (t_tail_swap - 15.1u) * 1e9
let rref_settle_ns = vecmax(rref_up_ns)
if rref_down_ns gt rref_settle_ns
  let rref_settle_ns = rref_down_ns
end
if rref_swap_ns gt rref_settle_ns
  let rref_settle_ns = rref_swap_ns
end
let tail_settle_ns = vecmax(tail_up_ns)
if tail_down_ns gt tail_settle_ns
  let tail_settle_ns = tail_down_ns
end
if tail_swap_ns gt tail_settle_ns
  let tail_settle_ns = tail_swap_ns
end

echo "figures"
echo "iref_ua = $&iref_ua"
echo "vrefp_mv = $&vrefp_mv"
echo "vrefn_error_mv = $&vrefn_error_mv"
echo "vrail_mv = $&vrail_mv"
echo "pwell_mv = $&pwell_mv"
echo "pwellr_mv = $&pwellr_mv"
echo "nf_ua = $&nf_ua"
echo "tb_drift_mv = $&tb_drift_mv"
echo "tail0_ma = $&tail0_ma"
echo "tail32_ma = $&tail32_ma"
echo "tail63_ma = $&tail63_ma"
echo "lsb_ua = $&lsb_ua"
echo "code_1p5ma = $&code_1p5ma"
echo "half_lsb = $&half_lsb"
echo "tr_ua = $&tr_ua"
echo "mirror16_pct = $&mirror16_pct"
echo "mirror32_pct = $&mirror32_pct"
echo "mirror48_pct = $&mirror48_pct"
echo "rref_lsb_mv = $&rref_lsb_mv"
echo "rref_band_mv = $&rref_band_mv"
echo "rref_up_ns = $&rref_up_ns"
echo "rref_down_ns = $&rref_down_ns"
echo "rref_swap_ns = $&rref_swap_ns"
echo "rref_settle_ns = $&rref_settle_ns"
echo "tail_settle_ns = $&tail_settle_ns"
echo "rref_calen_ns = $&rref_calen_ns"
echo "idd_ua = $&idd_ua"
echo "idd_cal_ua = $&idd_cal_ua"
echo "idd_opamp_ua = $&idd_opamp_ua"
echo "tb_v = $&tb_v"
echo "tr_v = $&tr_v"
echo "nb_v = $&nb_v"
echo "nboot_v = $&nboot_v"
.endc
.end
