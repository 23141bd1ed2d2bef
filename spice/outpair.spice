* Output current-steering pair
.subckt outpair GP GN OUT VTT TB TAILF VSS

* Switch pair
xsw_out OUT GP TAIL VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ 3 ohm on, 0.05 V at 16 mA, ss_cold
xsw_dum DUMMY GN TAIL VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 $ matches xsw_out

* Dummy resistor, six legs
xrd1 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05 $ 240 ohm leg, 2 mA each
xrd2 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd3 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd4 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd5 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd6 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05

* Tail, eight units on TB
xtail1 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9 $ 1.5 mA, saturated at 0.15 V
xtail2 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail3 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail4 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail5 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail6 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail7 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9
xtail8 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9

* Filtered tail copy
xrf TAIL TAILF VSS sky130_fd_pr__res_high_po_0p35 l=44.4 $ 50 kohm, 100 ns with cf
xcf1 TAILF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ four 0.5 pF plates, 100 ns with xrf
xcf2 TAILF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcf3 TAILF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcf4 TAILF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends outpair
