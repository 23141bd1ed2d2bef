* Data predriver

.subckt predriver DIN CALEN PG GP GN S1P S1N VPR NB VDD VSS
* NB is not used by this stage. The port stays so that the top level keeps its wiring.

* Invert CALEN for the hold devices
xmcalp calenb CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast enough that both paths reach the hold state together
xmcaln calenb CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmcalp

* Split DIN into an inverted and a passed copy
* The first stage is CMOS. A resistor-loaded pair against a VDD/2 reference cannot take its DIN-high output below the
* reference less a threshold (about 0.75 V at ff_hot), which would leave the second stage's pull-down on.
* The transmission gate stands in for the NOR's delay, so each path has the same stages and the GP/GN crossing
* moves little with the P/N ratio over the corners.
xmnorcal norstack CALEN VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ series pair six times xmnorn puts the DIN threshold near VDD/2
xmnorp dinb DIN norstack VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as xmnorcal
xmnorn dinb DIN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ light load on DIN, about 0.1 pF with the pass gate
xmholdn dinb CALEN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ in parallel with the DIN device, holds the one state
xmtgn DIN calenb dint VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass gate, delay of the NOR into the same load
xmtgp DIN CALEN dint VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ pass gate, off while CALEN is high
xmholdp dint calenb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ holds the one state, as strong as xmholdn so both paths switch together

* Buffer the S1P path
xmpbuf1n pbuf1 dinb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ fanout of about three per stage
xmpbuf1p pbuf1 dinb VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 2.5 times the nfet for equal edges
xmpbuf2n pbuf2 pbuf1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ fanout of about three per stage
xmpbuf2p pbuf2 pbuf1 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 2.5 times the nfet for equal edges

* Buffer the S1N path
xmnbuf1n nbuf1 dint VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches xmpbuf1n
xmnbuf1p nbuf1 dint VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ matches xmpbuf1p
xmnbuf2n nbuf2 nbuf1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ matches xmpbuf2n
xmnbuf2p nbuf2 nbuf1 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ matches xmpbuf2p

* Drive the first-stage outputs
xms1pn S1P pbuf2 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ about 1.5 pF: speed-up cap, feed-forward cap, pull-down gate
xms1pp S1P pbuf2 VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ three times the nfet, still under 50 ps at ss_cold
xms1nn S1N nbuf2 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ matches xms1pn
xms1np S1N nbuf2 VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ matches xms1pp

* Second stage, loads to VPR
* The pair shares a small resistive tail, which steers the stage current between the loads and lifts the
* GP/GN crossing. A current-source tail would take the rail loop's phase margin.
xmgp GP S1N tail2 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ half width lifts the GP/GN crossing to 0.67 to 0.73 V, low level 0.41 to 0.47 V
xmgn GN S1P tail2 VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ matches xmgp
xrgp1 VPR GP VSS sky130_fd_pr__res_high_po_5p73 l=2 $ five legs make 37 ohm, 0.47 to 0.52 V of swing
xrgp2 VPR GP VSS sky130_fd_pr__res_high_po_5p73 l=2
xrgp3 VPR GP VSS sky130_fd_pr__res_high_po_5p73 l=2
xrgp4 VPR GP VSS sky130_fd_pr__res_high_po_5p73 l=2
xrgp5 VPR GP VSS sky130_fd_pr__res_high_po_5p73 l=2
xrgn1 VPR GN VSS sky130_fd_pr__res_high_po_5p73 l=2 $ matches the GP legs
xrgn2 VPR GN VSS sky130_fd_pr__res_high_po_5p73 l=2
xrgn3 VPR GN VSS sky130_fd_pr__res_high_po_5p73 l=2
xrgn4 VPR GN VSS sky130_fd_pr__res_high_po_5p73 l=2
xrgn5 VPR GN VSS sky130_fd_pr__res_high_po_5p73 l=2

* Shared tail, twenty legs
xrtail2_1 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5 $ 150 ohm legs make 7.5 ohm, low level near 0.29 V at ff_hot
xrtail2_2 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_3 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_4 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_5 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_6 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_7 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_8 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_9 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_10 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_11 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_12 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_13 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_14 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_15 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_16 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_17 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_18 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_19 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5
xrtail2_20 tail2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.5

* Speed-up capacitors
* Each carries most of the switch gates' charge (about 1.8 pF over the swing) from the opposite first-stage output, so
* the edge does not wait for the 37 ohm loads and both gates move together, which keeps VPR's load steady under data.
* The value balances the undershoot at ss_cold against the overshoot at ss_hot, because the injection follows VDD.
xcgp S1P GP sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF
xcgn S1N GN sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ matches xcgp

* Regulated rail
* PG follows VDD above the loop's bandwidth, so a supply step does not reach VPR through the pass device.
xcpg PG VDD sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, several times the pass device's gate
xmpass VPR PG VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08 $ 20 mA with PG near 0.25 V at ss_cold
xcvpr1 VPR VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113 $ four plates make 100 pF, VPR ripple under PRBS7 of 2 to 6 mV
xcvpr2 VPR VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xcvpr3 VPR VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113
xcvpr4 VPR VSS sky130_fd_pr__cap_mim_m3_1 w=113 l=113

.ends predriver
