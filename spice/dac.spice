* Tail current DAC and bias reference
.subckt dac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CALEN VREF REFP REFN REFG SENSE RREF TB TR NB NBOOT NF VRAIL PWELL PWELLR VPR VDD VSS

* divide VREF to 0.3 V and 0.1 V
xrdiv0 VREF div1 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ 6.6 kohm segment, 18 for 7.5 uA from VREF
xrdiv1 div1 div2 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv2 div2 div3 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv3 div3 div4 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv4 div4 div5 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv5 div5 div6 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv6 div6 div7 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv7 div7 div8 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv8 div8 div9 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv9 div9 div10 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv10 div10 div11 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv11 div11 REFP VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv12 REFP div13 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv13 div13 div14 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv14 div14 div15 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv15 div15 VRAIL VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv16 VRAIL div17 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xrdiv17 div17 VSS VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xcrefp REFP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 1 pF, 27 ns with the divider
xcvrail VRAIL VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF, 6 ns with the divider

* reference resistor, 36 segments
xrint0 REFN rint1 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ 0.8 kohm segment, same as Rrep, 36 for 10 uA
xrint1 rint1 rint2 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint2 rint2 rint3 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint3 rint3 rint4 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint4 rint4 rint5 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint5 rint5 rint6 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint6 rint6 rint7 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint7 rint7 rint8 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint8 rint8 rint9 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint9 rint9 rint10 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint10 rint10 rint11 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint11 rint11 rint12 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint12 rint12 rint13 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint13 rint13 rint14 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint14 rint14 rint15 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint15 rint15 rint16 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint16 rint16 rint17 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint17 rint17 rint18 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint18 rint18 rint19 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint19 rint19 rint20 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint20 rint20 rint21 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint21 rint21 rint22 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint22 rint22 rint23 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint23 rint23 rint24 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint24 rint24 rint25 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint25 rint25 rint26 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint26 rint26 rint27 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint27 rint27 rint28 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint28 rint28 rint29 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint29 rint29 rint30 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint30 rint30 rint31 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint31 rint31 rint32 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint32 rint32 rint33 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint33 rint33 rint34 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint34 rint34 rint35 VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment
xrint35 rint35 VSS VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ same segment

* pass device and reference diode
xpass pbias REFG REFN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, low Vgs for op-amp swing
xpref0 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ten units for 10 uA
xpref1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit
xpref2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit
xpref3 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit
xpref4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit
xpref5 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit
xpref6 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit
xpref7 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit
xpref8 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit
xpref9 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit

* buffer code and calibration enable
xinv_code0_n code0_n CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_code0_p code0_n CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xbuf_code0_n code0_buf code0_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuf_code0_p code0_buf code0_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xinv_code1_n code1_n CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_code1_p code1_n CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xbuf_code1_n code1_buf code1_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuf_code1_p code1_buf code1_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xinv_code2_n code2_n CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_code2_p code2_n CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xbuf_code2_n code2_buf code2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuf_code2_p code2_buf code2_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xinv_code3_n code3_n CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_code3_p code3_n CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xbuf_code3_n code3_buf code3_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuf_code3_p code3_buf code3_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xinv_code4_n code4_n CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_code4_p code4_n CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xbuf_code4_n code4_buf code4_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuf_code4_p code4_buf code4_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xinv_code5_n code5_n CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_code5_p code5_n CODE5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xbuf_code5_n code5_buf code5_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuf_code5_p code5_buf code5_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xinv_calen_n calen_n CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_calen_p calen_n CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge
xbuf_calen_n calen_buf calen_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuf_calen_p calen_buf calen_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a balanced edge

* fixed base of 63 units
xbase0 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA unit, long L for matching
xbase1 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase2 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase3 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase4 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase5 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase6 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase7 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase8 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase9 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase10 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase11 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase12 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase13 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase14 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase15 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase16 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase17 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase18 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase19 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase20 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase21 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase22 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase23 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase24 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase25 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase26 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase27 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase28 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase29 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase30 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase31 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase32 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase33 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase34 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase35 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase36 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase37 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase38 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase39 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase40 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase41 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase42 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase43 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase44 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase45 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase46 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase47 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase48 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase49 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase50 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase51 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase52 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase53 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase54 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase55 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase56 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase57 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase58 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase59 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase60 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase61 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbase62 src_base pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xsw_base TB VSS src_base VDD sky130_fd_pr__pfet_01v8 w=63 l=0.5 nf=7 ad=10.44 as=10.44 pd=74.32 ps=74.32 $ always on, same drop as the switched bits

* bit 0, 1 unit
xbit0_0 src0 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xon0 TB code0_n src0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um per uA keeps the source node saturated
xoff0 dump code0_buf src0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xon0

* bit 1, 2 units
xbit1_0 src1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit1_1 src1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xon1 TB code1_n src1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um per uA keeps the source node saturated
xoff1 dump code1_buf src1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xon1

* bit 2, 4 units
xbit2_0 src2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit2_1 src2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit2_2 src2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit2_3 src2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xon2 TB code2_n src2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um per uA keeps the source node saturated
xoff2 dump code2_buf src2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xon2

* bit 3, 8 units
xbit3_0 src3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit3_1 src3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit3_2 src3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit3_3 src3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit3_4 src3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit3_5 src3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit3_6 src3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit3_7 src3 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xon3 TB code3_n src3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um per uA keeps the source node saturated
xoff3 dump code3_buf src3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xon3

* bit 4, 16 units
xbit4_0 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_1 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_2 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_3 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_4 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_5 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_6 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_7 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_8 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_9 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_10 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_11 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_12 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_13 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_14 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit4_15 src4 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xon4 TB code4_n src4 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1 um per uA keeps the source node saturated
xoff4 dump code4_buf src4 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matched to xon4

* bit 5, 32 units
xbit5_0 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_1 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_2 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_3 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_4 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_5 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_6 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_7 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_8 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_9 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_10 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_11 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_12 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_13 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_14 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_15 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_16 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_17 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_18 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_19 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_20 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_21 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_22 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_23 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_24 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_25 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_26 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_27 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_28 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_29 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_30 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xbit5_31 src5 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xon5 TB code5_n src5 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1 um per uA keeps the source node saturated
xoff5 dump code5_buf src5 VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matched to xon5

* half-LSB unit, on while CALEN is low
xhalf src_half pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the unit width
xon_half TB calen_buf src_half VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the unit switch
xoff_half dump calen_n src_half VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xon_half

* replica tail current, 110 lines of four units
xrep0 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four unit fingers, 440 in all for 0.64 V across Rrep
xrep1 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep2 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep3 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep4 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep5 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep6 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep7 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep8 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep9 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep10 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep11 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep12 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep13 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep14 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep15 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep16 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep17 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep18 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep19 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep20 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep21 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep22 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep23 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep24 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep25 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep26 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep27 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep28 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep29 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep30 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep31 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep32 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep33 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep34 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep35 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep36 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep37 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep38 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep39 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep40 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep41 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep42 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep43 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep44 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep45 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep46 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep47 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep48 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep49 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep50 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep51 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep52 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep53 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep54 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep55 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep56 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep57 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep58 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep59 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep60 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep61 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep62 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep63 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep64 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep65 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep66 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep67 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep68 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep69 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep70 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep71 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep72 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep73 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep74 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep75 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep76 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep77 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep78 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep79 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep80 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep81 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep82 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep83 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep84 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep85 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep86 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep87 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep88 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep89 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep90 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep91 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep92 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep93 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep94 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep95 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep96 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep97 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep98 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep99 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep100 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep101 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep102 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep103 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep104 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep105 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep106 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep107 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep108 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrep109 src_rep pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xsw_rep TR VSS src_rep VDD sky130_fd_pr__pfet_01v8 w=440 l=0.5 nf=56 ad=63.8 as=66.1 pd=456.0 ps=472.3 $ always on, 1 um a unit like the bit switches

* master diode and dump
* The master's drain sits under a copy of the output switch on VPR, at the
* tail node's voltage, so the master and the tail units share their knee at
* every temperature.
xmcopy TB VPR mdrn VSS sky130_fd_pr__nfet_01v8 w=6.9 l=0.18 nf=1 ad=2.0 as=2.0 pd=14.38 ps=14.38 $ output switch density at the master current
xmaster mdrn TB VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ 1/17.1 of a tail unit, codes 15 to 39 over the corners
xdcopy dump VPR ddrn VSS sky130_fd_pr__nfet_01v8 w=6.9 l=0.18 nf=1 ad=2.0 as=2.0 pd=14.38 ps=14.38 $ same as xmcopy
xdump ddrn dump VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=0.5 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16 $ same as xmaster, holds the off switches near TB

* fixed bias NB
xpnb NB pbias VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38 $ twenty unit fingers for 20 uA
xnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NB diode for 5 uA/um mirrors
xcnb NB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against kicks from the sinks
cw_nb NB VSS 0.1p

* start-up bias NBOOT
xrboot VDD NBOOT VSS sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm for 20 uA
xnboot NBOOT NBOOT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same diode as NB

* p-well bias of the followers
xpwell PWELL pbias VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ sixteen units, keeps 130 mV of Vsd in the zero state at ss_cold
xpwellr PWELLR pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two of the same unit fingers, exactly 1/8 of xpwell

* follower bias NF, a copy of the master and a PTAT share
* Most of NF copies the master, so it follows the calibrated tail and not the
* on-chip resistors, whose corner spread would move the followers' current by
* 14% each way. The PTAT share, 30% at tt, gives the slope with temperature.
xptat_n1 ptat_n ptat_n VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion at 5.6 uA
xptat_n2 ptat_p ptat_n ptat_s VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ eight times xptat_n1, 74 mV across the resistor at tt
xrptat0 ptat_s rptat1 VSS sky130_fd_pr__res_high_po_0p69 l=13 $ divider segment, long for low drift at 37 mV, two for 13 kohm
xrptat1 rptat1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=13 $ same segment
xptat_p1 ptat_p ptat_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cell mirror unit
xptat_p2 ptat_n ptat_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xptat_p1
xnftb nfd TB VSS VSS sky130_fd_pr__nfet_01v8 w=31.6 l=0.5 nf=2 ad=4.582 as=9.164 pd=32.18 ps=64.36 $ 1.13 of the master, the flat share
xnfcas nfc VPR nfd VSS sky130_fd_pr__nfet_01v8 w=7.8 l=0.18 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ xmcopy density, drain at the master's
xpnfd nfc nfc VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ flat share mirror
xpnfm NF nfc VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ matched to xpnfd
xpnf_ptat NF ptat_p VDD VDD sky130_fd_pr__pfet_01v8 w=70 l=1 nf=7 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ seven cell units, the PTAT share
xnf NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6 $ same unit as the follower sinks
xcnf NF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against kicks from the sinks
cw_nf NF VSS 0.1p

* start the PTAT cell
* Until the cell runs, NBOOT holds kick low and xptat_start feeds ptat_n. Once
* it runs, its own copy in xkick_up lifts kick to VDD and xptat_start is off.
xkick_down kick NBOOT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/16 of the NBOOT diode, about 1 uA
xkick_up kick ptat_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cell unit, four times the pull-down at ss_cold
xptat_start ptat_n kick VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ several uA into ptat_n while kick is low

* sense mirror into RREF
xmir_in sense_top SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=960 l=0.25 nf=48 ad=139.2 as=145 pd=973.92 ps=1014.5 $ 1.5 uA/um keeps SENSE above 0.5 V at ss_cold
xcas_in SENSE casc sense_top sense_top sky130_fd_pr__pfet_01v8 w=960 l=0.25 nf=48 ad=139.2 as=145 pd=973.92 ps=1014.5 $ same density as the mirror, bulk on source
xmir_out rref_top SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=960 l=0.25 nf=48 ad=139.2 as=145 pd=973.92 ps=1014.5 $ matched to xmir_in
xcas_out RREF casc rref_top rref_top sky130_fd_pr__pfet_01v8 w=960 l=0.25 nf=48 ad=139.2 as=145 pd=973.92 ps=1014.5 $ matched to xcas_in
cw_sense SENSE VSS 0.05p

* cascode bias, off and pulled up while CALEN is low
xcasc casc casc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the mirror out of triode, 0.35 V of Vsd at ss_cold
xcasc_sink casc NB casc_en VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA like NB, slews the cascode gates in about 100 ns
xcasc_en casc_en calen_buf VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop switch
xcasc_off casc calen_buf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pull-up

.ends dac
