* Two-stage Miller op-amp
.subckt opamp INP INN OUT NB VDD VSS

* Mirror NB into the PMOS bias diode
xnb1 pb NB nb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series, about NB/5 (4.3 uA)
xnb2 nb1 NB nb2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack unit
xnb3 nb2 NB nb3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack unit
xnb4 nb3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack unit
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five 0.85 uA units

* Steer the tail through the input pair
* The pair sits in its own n-well tied to the tail. This lowers Vsg, so the tail stays saturated with 0.4 V inputs at 1.62 V.
xpt tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units, 3.4 uA tail with low Vdsat
xp1 n1 INP tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide and short for low Vsg at ss_cold
xp2 nm INN tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to xp1

* Load the pair with an NMOS mirror
xn3 nm nm VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion keeps pair drains low
xn4 n1 nm VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xn3

* Drive OUT from the second stage
xn5 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ five xn3 units, zero systematic offset
xp6 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ ten units, 8.5 uA, saturated to VDD - 0.3 V

* Compensate with a Miller cap and nulling resistor
xrz n1 cz VSS sky130_fd_pr__res_high_po w=1 l=24 $ 8 kohm, about 2/gm of xn5
xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 1 MHz GBW at tt
.ends opamp
