* Data predriver

.subckt predriver DIN GP GN NB VDD VSS

* bias mirror from NB
xmbias pbias NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2x NB diode, 40 uA
xmpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA with Vsg under 1.3 V at ss_cold
xmpmirror ntail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 5x, 200 uA into the tail diode
xmndiode ntail ntail VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA/um, same density as the tails

* reference at 5/8 VDD
xrref1 VDD ref1 VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrref2 ref1 ref2 VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrref3 ref2 vref VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrref4 vref ref4 VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrref5 ref4 ref5 VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrref6 ref5 ref6 VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrref7 ref6 ref7 VSS sky130_fd_pr__res_high_po w=0.69 l=10
xrref8 ref7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10
xcref vref VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds vref against tail kickback

* Shift DIN to VDD/4 + 3/4 DIN so that the reference device sits at 5/8 VDD.
* The divider is compensated by the MIM across the lower leg, and its DC ratio
* keeps the threshold at exactly VDD/2 in terms of DIN.
xrshift DIN dshift VSS sky130_fd_pr__res_high_po w=1.41 l=1
xrpull1 VDD pull1 VSS sky130_fd_pr__res_high_po w=1.41 l=1
xrpull2 pull1 pull2 VSS sky130_fd_pr__res_high_po w=1.41 l=1
xrpull3 pull2 dshift VSS sky130_fd_pr__res_high_po w=1.41 l=1
xcshift DIN dshift sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ three times the input pair gate

* first stage
xmtail1 tail1 ntail VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 6 mA, clips at the first stage low level
xmin1 stage1n dshift tail1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ reference side at 5/8 VDD must sink 6 mA at ss_cold
xmref1 stage1p vref tail1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ matched to the DIN side for a VDD/2 threshold
xrload1n VDD stage1n VSS sky130_fd_pr__res_high_po w=2.85 l=1 $ 260 ohm, 45 ps into the second stage gates
xrload1p VDD stage1p VSS sky130_fd_pr__res_high_po w=2.85 l=1 $ 260 ohm, 45 ps into the second stage gates

* second stage
xmtail2 tail2 ntail VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 $ 32 mA, runs into triode at the 0.3 V clip
xmoutp GP stage1n tail2 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ pulls 25 mA to the clip with the gate at VDD
xmoutn GN stage1p tail2 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ pulls 25 mA to the clip with the gate at VDD
xrload2p1 VDD GP VSS sky130_fd_pr__res_high_po w=5.73 l=1 $ two legs make 65 ohm, RC edge into 0.55 pF
xrload2p2 VDD GP VSS sky130_fd_pr__res_high_po w=5.73 l=1
xrload2n1 VDD GN VSS sky130_fd_pr__res_high_po w=5.73 l=1 $ two legs make 65 ohm, RC edge into 0.55 pF
xrload2n2 VDD GN VSS sky130_fd_pr__res_high_po w=5.73 l=1

.ends predriver
