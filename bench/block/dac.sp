* DAC block bench
.include ../../spice/dac.spice
.include ../../spice/opamp.spice

* ramp the supplies over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vdd_op vdd_op 0 pwl(0 0 10u {vdd})

* reference through its pad
vref vref_src 0 0.9
rvref vref_src VREF 50
cpad_vref VREF 0 0.15p

* reference op-amp
xop REFP REFN REFG NBOOT vdd_op 0 opamp

* block
xdac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CALEN VREF REFP REFN REFG SENSE RREF TB NB NBOOT vdd 0 dac

* sweep every code for 100 ns, then step the MSB
vcode0 code0_src 0 pwl(
+ 0 0 14.1u 0 14.1005u {vdd} 14.2u {vdd} 14.2005u 0 14.3u 0 14.3005u {vdd}
+ 14.4u {vdd} 14.4005u 0 14.5u 0 14.5005u {vdd} 14.6u {vdd} 14.6005u 0 14.7u 0 14.7005u {vdd}
+ 14.8u {vdd} 14.8005u 0 14.9u 0 14.9005u {vdd} 15u {vdd} 15.0005u 0 15.1u 0 15.1005u {vdd}
+ 15.2u {vdd} 15.2005u 0 15.3u 0 15.3005u {vdd} 15.4u {vdd} 15.4005u 0 15.5u 0 15.5005u {vdd}
+ 15.6u {vdd} 15.6005u 0 15.7u 0 15.7005u {vdd} 15.8u {vdd} 15.8005u 0 15.9u 0 15.9005u {vdd}
+ 16u {vdd} 16.0005u 0 16.1u 0 16.1005u {vdd} 16.2u {vdd} 16.2005u 0 16.3u 0 16.3005u {vdd}
+ 16.4u {vdd} 16.4005u 0 16.5u 0 16.5005u {vdd} 16.6u {vdd} 16.6005u 0 16.7u 0 16.7005u {vdd}
+ 16.8u {vdd} 16.8005u 0 16.9u 0 16.9005u {vdd} 17u {vdd} 17.0005u 0 17.1u 0 17.1005u {vdd}
+ 17.2u {vdd} 17.2005u 0 17.3u 0 17.3005u {vdd} 17.4u {vdd} 17.4005u 0 17.5u 0 17.5005u {vdd}
+ 17.6u {vdd} 17.6005u 0 17.7u 0 17.7005u {vdd} 17.8u {vdd} 17.8005u 0 17.9u 0 17.9005u {vdd}
+ 18u {vdd} 18.0005u 0 18.1u 0 18.1005u {vdd} 18.2u {vdd} 18.2005u 0 18.3u 0 18.3005u {vdd}
+ 18.4u {vdd} 18.4005u 0 18.5u 0 18.5005u {vdd} 18.6u {vdd} 18.6005u 0 18.7u 0 18.7005u {vdd}
+ 18.8u {vdd} 18.8005u 0 18.9u 0 18.9005u {vdd} 19u {vdd} 19.0005u 0 19.1u 0 19.1005u {vdd}
+ 19.2u {vdd} 19.2005u 0 19.3u 0 19.3005u {vdd} 19.4u {vdd} 19.4005u 0 19.5u 0 19.5005u {vdd}
+ 19.6u {vdd} 19.6005u 0 19.7u 0 19.7005u {vdd} 19.8u {vdd} 19.8005u 0 19.9u 0 19.9005u {vdd}
+ 20u {vdd} 20.0005u 0 20.1u 0 20.1005u {vdd} 20.2u {vdd} 20.2005u 0 20.3u 0 20.3005u {vdd}
+ 20.7u {vdd} 20.7005u 0)
rcode0 code0_src CODE0 500
vcode1 code1_src 0 pwl(
+ 0 0 14.2u 0 14.2005u {vdd} 14.4u {vdd} 14.4005u 0 14.6u 0 14.6005u {vdd}
+ 14.8u {vdd} 14.8005u 0 15u 0 15.0005u {vdd} 15.2u {vdd} 15.2005u 0 15.4u 0 15.4005u {vdd}
+ 15.6u {vdd} 15.6005u 0 15.8u 0 15.8005u {vdd} 16u {vdd} 16.0005u 0 16.2u 0 16.2005u {vdd}
+ 16.4u {vdd} 16.4005u 0 16.6u 0 16.6005u {vdd} 16.8u {vdd} 16.8005u 0 17u 0 17.0005u {vdd}
+ 17.2u {vdd} 17.2005u 0 17.4u 0 17.4005u {vdd} 17.6u {vdd} 17.6005u 0 17.8u 0 17.8005u {vdd}
+ 18u {vdd} 18.0005u 0 18.2u 0 18.2005u {vdd} 18.4u {vdd} 18.4005u 0 18.6u 0 18.6005u {vdd}
+ 18.8u {vdd} 18.8005u 0 19u 0 19.0005u {vdd} 19.2u {vdd} 19.2005u 0 19.4u 0 19.4005u {vdd}
+ 19.6u {vdd} 19.6005u 0 19.8u 0 19.8005u {vdd} 20u {vdd} 20.0005u 0 20.2u 0 20.2005u {vdd}
+ 20.7u {vdd} 20.7005u 0)
rcode1 code1_src CODE1 500
vcode2 code2_src 0 pwl(
+ 0 0 14.4u 0 14.4005u {vdd} 14.8u {vdd} 14.8005u 0 15.2u 0 15.2005u {vdd}
+ 15.6u {vdd} 15.6005u 0 16u 0 16.0005u {vdd} 16.4u {vdd} 16.4005u 0 16.8u 0 16.8005u {vdd}
+ 17.2u {vdd} 17.2005u 0 17.6u 0 17.6005u {vdd} 18u {vdd} 18.0005u 0 18.4u 0 18.4005u {vdd}
+ 18.8u {vdd} 18.8005u 0 19.2u 0 19.2005u {vdd} 19.6u {vdd} 19.6005u 0 20u 0 20.0005u {vdd}
+ 20.7u {vdd} 20.7005u 0)
rcode2 code2_src CODE2 500
vcode3 code3_src 0 pwl(
+ 0 0 14.8u 0 14.8005u {vdd} 15.6u {vdd} 15.6005u 0 16.4u 0 16.4005u {vdd}
+ 17.2u {vdd} 17.2005u 0 18u 0 18.0005u {vdd} 18.8u {vdd} 18.8005u 0 19.6u 0 19.6005u {vdd}
+ 20.7u {vdd} 20.7005u 0)
rcode3 code3_src CODE3 500
vcode4 code4_src 0 pwl(
+ 0 0 15.6u 0 15.6005u {vdd} 17.2u {vdd} 17.2005u 0 18.8u 0 18.8005u {vdd}
+ 20.7u {vdd} 20.7005u 0 21.1u 0 21.1005u {vdd} 21.5u {vdd} 21.5005u 0)
rcode4 code4_src CODE4 500
vcode5 code5_src 0 pwl(
+ 0 0 17.2u 0 17.2005u {vdd} 20.4u {vdd} 20.4005u 0 20.7u 0 20.7005u {vdd}
+ 21.1u {vdd} 21.1005u 0 21.5u 0 21.5005u {vdd})
rcode5 code5_src CODE5 500
vcalen calen_src 0 pwl(0 0 13.5u 0 13.5005u {vdd} 21.9u {vdd} 21.9005u 0)
rcalen calen_src CALEN 500

* load TB with the ten tail units and their wiring
xtail0 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail1 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail2 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail3 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail4 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail5 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail6 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail7 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail8 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
xtail9 tail_drain TB 0 0 sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=241.28 ps=301.6
vtail tail_drain 0 0.3
ctb_wire TB 0 0.2p

* load NB with the replica sinks and two op-amp bias stacks
xsink0 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink1 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink2 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink3 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink4 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink5 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink6 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink7 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsink8 nb_drain NB 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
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
vnb_drain nb_drain 0 0.8

* sink the sense unit current from SENSE
isense 0 sink_gate pwl(0 0 13.5u 0 13.51u 1.5m 14.8u 1.5m 14.81u 1.0m 15.4u 1.0m 15.41u 2.0m 16u 2.0m 16.01u 1.5m)
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=203.8 ps=244.56
xsink sense_sink sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=203.8 ps=244.56
vsense_meas SENSE sense_sink 0

* external reference resistor, pad and comparator input
vrref_meas RREF rref_res 0
rrref rref_res 0 {rref}
cpad_rref RREF 0 0.15p
xcmp_in 0 RREF 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.control
save v(TB) v(NB) v(NBOOT) v(REFP) v(REFN) v(REFG) v(SENSE) v(RREF)
save i(vdd) i(vdd_op) i(vtail) i(vsense_meas) i(vrref_meas)
save @m.xdac.xmaster.msky130_fd_pr__nfet_01v8[id] @m.xdac.xpass.msky130_fd_pr__nfet_01v8[id]
save v(xdac.casc) v(xdac.sense_top) v(xdac.rref_top) v(xdac.pbias) v(xdac.dump) v(xdac.src5)
echo "running the 22.3 us transient"
tran 1n 22.3u

let im = @m.xdac.xmaster.msky130_fd_pr__nfet_01v8[id]
let itail = -i(vtail)

* check the bias settled after the supply ramp
meas tran tb_start find v(TB) at=13.4u
meas tran nb_start find v(NB) at=13.4u
meas tran refn_start find v(REFN) at=13.4u
let early = time lt 13.45u
let err_tb = abs(v(TB) - tb_start) * early
let err_nb = abs(v(NB) - nb_start) * early
let err_refn = abs(v(REFN) - refn_start) * early
meas tran t_tb when err_tb=1m cross=last
meas tran t_nb when err_nb=1m cross=last
meas tran t_refn when err_refn=1m cross=last
let startup_us = (vecmax(t_tb) - 10u) * 1e6
if t_nb > t_tb
  let startup_us = (t_nb - 10u) * 1e6
end
if t_refn > (startup_us * 1e-6 + 10u)
  let startup_us = (t_refn - 10u) * 1e6
end

* measure the MSB steps against a quarter LSB
meas tran itail32 find itail at=21.095u
meas tran itail16 find itail at=21.495u
meas tran itail32_back find itail at=21.895u
let band = 0.002 * itail32
let err_up = abs(itail - itail32) * (time gt 20.7u) * (time lt 21.095u)
let err_down = abs(itail - itail16) * (time gt 21.1u) * (time lt 21.495u)
let err_back = abs(itail - itail32_back) * (time gt 21.5u) * (time lt 21.895u)
meas tran t_up when err_up=$&band cross=last
meas tran t_down when err_down=$&band cross=last
meas tran t_back when err_back=$&band cross=last
let settle_up_ns = (t_up - 20.7u) * 1e9
let settle_down_ns = (t_down - 21.1u) * 1e9
let settle_back_ns = (t_back - 21.5u) * 1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
if settle_back_ns > settle_ns
  let settle_ns = settle_back_ns
end

* read the master current and the half-LSB step
meas tran im0 find im at=14.098u
meas tran im63 find im at=20.398u
meas tran im32 find im at=21.895u
meas tran im32_half find im at=22.295u
let imaster0_ua = im0 * 1e6
let imaster32_ua = im32 * 1e6
let imaster63_ua = im63 * 1e6
let half_lsb_ua = (im32_half - im32) * 1e6
let tail32_ma = itail32_back * 1e3

* compare the sense mirror legs
meas tran isense find i(vsense_meas) at=21.89u
meas tran irref find i(vrref_meas) at=21.89u
meas tran isense_low find i(vsense_meas) at=15.39u
meas tran irref_low find i(vrref_meas) at=15.39u
meas tran isense_high find i(vsense_meas) at=15.99u
meas tran irref_high find i(vrref_meas) at=15.99u
meas tran isense_off find i(vsense_meas) at=22.29u
meas tran irref_off find i(vrref_meas) at=22.29u
meas tran vrref find v(RREF) at=21.89u
meas tran vsd_in find v(xdac.sense_top) at=21.89u
meas tran vsd_out find v(xdac.rref_top) at=21.89u
let mirror_error_pct = (irref - isense) / isense * 100
let mirror_error_1ma_pct = (irref_low - isense_low) / isense_low * 100
let mirror_error_2ma_pct = (irref_high - isense_high) / isense_high * 100
let vsd_mismatch_mv = (vsd_in - vsd_out) * 1e3
let sense_off_ua = isense_off * 1e6
let rref_off_ua = irref_off * 1e6

* check the reference loop and supply current
meas tran vrefn find v(REFN) at=21.89u
meas tran vrefp find v(REFP) at=21.89u
meas tran ipass find @m.xdac.xpass.msky130_fd_pr__nfet_01v8[id] at=21.89u
meas tran idd_cal find i(vdd) at=21.89u
meas tran idd_low find i(vdd) at=22.29u
meas tran idd_op find i(vdd_op) at=21.89u
meas tran tb_v find v(TB) at=21.89u
meas tran nb_v find v(NB) at=21.89u
meas tran nboot_v find v(NBOOT) at=21.89u
meas tran refg_v find v(REFG) at=21.89u
meas tran pbias_v find v(xdac.pbias) at=21.89u
meas tran casc_v find v(xdac.casc) at=21.89u
let vrefn_err_mv = (vrefn - vrefp) * 1e3
let iref_ua = ipass * 1e6
let idd_ua = (-idd_cal - isense - irref) * 1e6
let idd_calen_low_ua = -idd_low * 1e6
let idd_opamp_ua = -idd_op * 1e6

* read every code at the end of its slot
linearize im
let im_code = vector(64)
let code = 0
while code < 64
  let index = 14098 + code * 100
  let im_code[$&code] = im[$&index]
  let code = code + 1
end
let steps = im_code[1,63] - im_code[0,62]
let min_step_ua = vecmin(steps) * 1e6
let max_step_ua = vecmax(steps) * 1e6

echo "figures"
print tran1.imaster0_ua tran1.imaster32_ua tran1.imaster63_ua tran1.half_lsb_ua
print min_step_ua max_step_ua
print tran1.settle_ns tran1.settle_up_ns tran1.settle_down_ns tran1.settle_back_ns
print tran1.mirror_error_pct tran1.mirror_error_1ma_pct tran1.mirror_error_2ma_pct tran1.vsd_mismatch_mv
print tran1.sense_off_ua tran1.rref_off_ua
print tran1.vrefn_err_mv tran1.iref_ua tran1.startup_us
print tran1.idd_ua tran1.idd_calen_low_ua tran1.idd_opamp_ua tran1.tail32_ma
print tran1.tb_v tran1.nb_v tran1.nboot_v tran1.refg_v tran1.pbias_v tran1.casc_v tran1.vrref
.endc
.end
