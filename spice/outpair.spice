* Output current-steering pair
.subckt outpair GP GN OUT VTT TB TAILF VSS

* Switch pair, saturated when on
* Each switch is the tail's cascode in its own state, so the tail's 2 pF stays off OUT.
xsw_out OUT GP TAIL VSS sky130_fd_pr__nfet_01v8 w=960 l=0.18 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008.4 $ 13 uA/um, 30 mV above Vdsat at 6 LSB over the code, ss_hot
xsw_dum DUMMY GN TAIL VSS sky130_fd_pr__nfet_01v8 w=960 l=0.18 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008.4 $ matches xsw_out

* Dummy resistor, seven legs
xrd1 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05 $ 240 ohm leg, 40 ohm in all at ss_hot keeps xsw_dum saturated
xrd2 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd3 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd4 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd5 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd6 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05
xrd7 VTT DUMMY VSS sky130_fd_pr__res_high_po_5p73 l=3.05

* Tail, eight units on TB
xtail1 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2 $ 1.55 mA at 3.2 uA/um, node held near 0.10 V
xtail2 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2
xtail3 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2
xtail4 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2
xtail5 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2
xtail6 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2
xtail7 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2
xtail8 TAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2

* Filtered tail copy
xrf TAIL TAILF VSS sky130_fd_pr__res_high_po_0p35 l=4.4 $ 5 kohm, 10 ns with cf, so TAILF follows a code step within a trial
xcf1 TAILF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ four 0.5 pF plates, 10 ns with xrf
xcf2 TAILF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcf3 TAILF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcf4 TAILF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends outpair
