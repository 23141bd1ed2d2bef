* Two-stage Miller op-amp
.subckt opamp INP INN OUT NB VDD VSS ccw=80

* Copy NB into the PMOS bias diode
xnba pb NB nba VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two NB units in series, about 9 uA
xnbb nba NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack unit
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ five 1.8 uA units, long L so the copies hold their ratio

* Steer the tail through the input pair
* The pair sits in its own n-well tied to the tail, which keeps Vsg low and bootstraps the gate capacitance, so the 213 kohm SRF divider of the servo sees about half of it.
xpt tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four units, 7 uA
xp1 n1 INP tail tail sky130_fd_pr__pfet_01v8 w=800 l=2 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 $ 1600 um2 each, 0.21 mV offset sigma
xp2 nm INN tail tail sky130_fd_pr__pfet_01v8 w=800 l=2 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 $ matched to xp1

* Load the pair with a degenerated NMOS mirror
xn3 nm nm s3 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion keeps nm low for the 0.05 V common mode
xn4 n1 nm s4 VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xn3
xrs3 s3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=200 $ 46 kohm, gm*R near 4 cuts the mirror's share of the offset fivefold
xrs4 s4 VSS VSS sky130_fd_pr__res_high_po_1p41 l=200 $ matched to xrs3

* Drive OUT from the second stage
xn5 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate sits at the mirror voltage at 18 uA, low systematic offset
xp6 OUT pb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ ten units, 18 uA

* Compensate with a Miller cap and nulling resistor
xrz n1 cz VSS sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, above the 4.6 kohm 1/gm of xn5 for a left-half-plane zero
xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw} $ 13 pF by default

* Hold n1 up while OUT sits at the rail
* The clamp conducts only with OUT within about 0.1 V of VDD, so it is off in every closed loop. It keeps xn5 biased while the sense cascode is off.
xcl n1 pb OUT VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ takes the whole tail current within 0.1 V of VDD

* Boost the slew when INN runs above INP
* The detector tail carries 1.8 uA against a 1.4 uA sink on d, so d rises only once INN is 60 mV or more above INP. Below that the boost leaks less than 0.1 nA into n1.
xsa ta pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 1.8 uA
xa1 d INP ta ta sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector pair, 4 mV sigma
xa2 VSS INN ta ta sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xa1
xsd d NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.8 of the detector tail at every corner
xb1 p d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up to about 20 uA once d rises
xb2 p p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost mirror input
xb3 n1 p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one to one into n1
.ends opamp
