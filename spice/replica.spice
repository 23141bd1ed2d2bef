* Replica and follower termination
.subckt replica GP GN OUT TB NB KNOB CASG SDRN SENSE OUTF SRF VDD VSS

* Replica load
xrrep VDD RN VSS sky130_fd_pr__res_high_po w=5.73 l=5.7 $ 400 ohm, 0.6 V at 1.5 mA

* Replica pair and tail unit
xrsw_a RN GP RTAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 1/8 of the main switch
xrsw_b VDD GN RTAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 1/8 of the main switch
xrtail RTAIL TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9 $ tail unit

* Feed-forward from the opposite predriver output
xcff RN GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, charge for the RN step
xcbal VDD GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ keeps GP and GN loads equal

* Main follower, deep n-well, bulk on source
xmf VDD RN OUT OUT sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247.0 ps=267.5 $ gm near 20 mS at 1 mA
cdnw_out OUT VDD 80f $ p-well to deep n-well junction, estimate

* Replica follower, deep n-well, bulk on source
xmrf VDD RN SR SR sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ 1/8 of xmf
cdnw_sr SR VDD 10f $ p-well to deep n-well junction, estimate

* Follower sinks, 8 units and 1
xsk1 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6 $ 125 uA from NB at 5 uA/um
xsk2 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk3 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk4 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk5 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk6 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk7 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk8 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xskr SR NB VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6

* Degenerated knob
xknob RN KNOB KS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2 $ up to 1.7 mA at ff_hot
xrdeg KS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.4 $ 150 ohm, flattens the knob gm

* Sense unit and cascode
xsense SDRN TB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=8 ad=34.8 as=43.5 pd=242.3 ps=302.9 $ tail unit
xcas SENSE CASG SDRN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3 $ 1.5 mA with 0.5 V of Vds

* OUT divider and filter, 3 units of 40 kohm
xro1 OUT ro1 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5 $ 40 kohm unit
xro2 ro1 OUTF VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xro3 OUTF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xco OUTF VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, 5 MHz with 27 kohm

* SR divider and filter, 24 units, 8 times the OUT divider
xrs1 SR rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs6 rs5 rs6 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs7 rs6 rs7 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs8 rs7 rs8 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs9 rs8 rs9 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs10 rs9 rs10 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs11 rs10 rs11 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs12 rs11 rs12 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs13 rs12 rs13 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs14 rs13 rs14 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs15 rs14 rs15 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs16 rs15 SRF VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs17 SRF rs17 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs18 rs17 rs18 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs19 rs18 rs19 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs20 rs19 rs20 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs21 rs20 rs21 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs22 rs21 rs22 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs23 rs22 rs23 VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xrs24 rs23 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.5
xcs SRF VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, same pole as xco

* Wire loads
cw_rn RN VSS 30f
cw_sr SR VSS 10f
.ends replica
