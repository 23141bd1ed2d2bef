* Data predriver

.subckt predriver DIN CALEN GP GN NB VDD VSS

* Bias the tails from NB
xmbias pbias NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2x the NB diode, 40 uA
xmpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ long channel so the mirrors hold their ratio over Vsd
xmpmirror1 ntail1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.5 $ 5x, 200 uA
xmndiode1 ntail1 ntail1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA/um, same density as the first tail
xmpmirror2 ntail2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.5 $ 5x, own diode keeps stage 2 kickback off the first tail
xmndiode2 ntail2 ntail2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 uA/um, same density as the second tail

* Shift DIN to VDD/4 + 3/4 DIN
xrshift DIN dshift VSS sky130_fd_pr__res_high_po_1p41 l=1 $ 510 ohm unit
xrpull1 VDD pull1 VSS sky130_fd_pr__res_high_po_1p41 l=1 $ three units, 3/4 of DIN reaches the gate
xrpull2 pull1 pull2 VSS sky130_fd_pr__res_high_po_1p41 l=1
xrpull3 pull2 dshift VSS sky130_fd_pr__res_high_po_1p41 l=1
xcshift DIN dshift sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about three times the gate and junction load on dshift

* Build the reference at 5/8 VDD
* The reference gate sees the same network as the DIN gate, driven from a decoupled VDD/2,
* so both gates have equal source impedance and equal kickback from the tail.
xrmidt1 VDD midt1 VSS sky130_fd_pr__res_high_po_1p41 l=1 $ four units, loaded by the reference network
xrmidt2 midt1 midt2 VSS sky130_fd_pr__res_high_po_1p41 l=1
xrmidt3 midt2 midt3 VSS sky130_fd_pr__res_high_po_1p41 l=1
xrmidt4 midt3 vmid VSS sky130_fd_pr__res_high_po_1p41 l=1
xrmidb1 vmid midb1 VSS sky130_fd_pr__res_high_po_1p41 l=1 $ two units, vmid at exactly VDD/2 under that load
xrmidb2 midb1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=1
xcmid vmid VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, vmid stands in for the DIN pad
xrrshift vmid vref VSS sky130_fd_pr__res_high_po_1p41 l=1 $ copy of xrshift
xrrpull1 VDD rpull1 VSS sky130_fd_pr__res_high_po_1p41 l=1 $ copy of xrpull1 to xrpull3
xrrpull2 rpull1 rpull2 VSS sky130_fd_pr__res_high_po_1p41 l=1
xrrpull3 rpull2 vref VSS sky130_fd_pr__res_high_po_1p41 l=1
xcrshift vmid vref sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ copy of xcshift

* First stage
xmtail1 tail1 ntail1 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 9.6 mA saturated, clips at the stage 1 low level
xmin1 stage1n dshift tail1 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9 $ reference side at 5/8 VDD must pull stage1p low at ss_cold
xmhold stage1n CALEN tail1 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ gate at VDD outdrives the reference, holds GP high
xmref1 stage1p vref tail1 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9 $ matched to xmin1 for the VDD/2 threshold
xmholdd stage1p VSS tail1 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ off dummy of xmhold, equal load on stage1p and tail1
xrload1n1 VDD stage1n VSS sky130_fd_pr__res_high_po_2p85 l=2.1 $ two legs make 190 ohm
xrload1n2 VDD stage1n VSS sky130_fd_pr__res_high_po_2p85 l=2.1
xrload1p1 VDD stage1p VSS sky130_fd_pr__res_high_po_2p85 l=2.1 $ two legs make 190 ohm
xrload1p2 VDD stage1p VSS sky130_fd_pr__res_high_po_2p85 l=2.1

* Second stage
xmtail2 tail2 ntail2 VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ 30 mA saturated, in triode at the clip
xmoutp GP stage1n tail2 VSS sky130_fd_pr__nfet_01v8 w=170 l=0.15 nf=17 ad=26.1 as=26.1 pd=185.2 ps=185.2 $ low level under 0.45 V at ff_hot
xmoutn GN stage1p tail2 VSS sky130_fd_pr__nfet_01v8 w=170 l=0.15 nf=17 ad=26.1 as=26.1 pd=185.2 ps=185.2 $ low level under 0.45 V at ff_hot
xrload2p1 VDD GP VSS sky130_fd_pr__res_high_po_5p73 l=3.05 $ three legs make 80 ohm into about 0.6 pF, edge traded for supply current
xrload2p2 VDD GP VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrload2p3 VDD GP VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrload2n1 VDD GN VSS sky130_fd_pr__res_high_po_5p73 l=3.05 $ three legs make 80 ohm into about 0.6 pF, edge traded for supply current
xrload2n2 VDD GN VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrload2n3 VDD GN VSS sky130_fd_pr__res_high_po_5p73 l=3.05

.ends predriver
