* Replica and follower termination
.subckt replica GP GN S1P S1N VPR OUT TB TR NF PWELL PWELLR KNOB CASG SDRN SENSE OUTF SRF VDD VSS

* Replica load, the segment of the reference resistor
xrrep1a VDD rrep1a VSS sky130_fd_pr__res_high_po_1p41 l=2.3 $ 4 series by 9 parallel, 370 ohm, 0.15 V per segment
xrrep1b rrep1a rrep1b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep1c rrep1b rrep1c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep1d rrep1c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep2a VDD rrep2a VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep2b rrep2a rrep2b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep2c rrep2b rrep2c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep2d rrep2c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep3a VDD rrep3a VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep3b rrep3a rrep3b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep3c rrep3b rrep3c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep3d rrep3c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep4a VDD rrep4a VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep4b rrep4a rrep4b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep4c rrep4b rrep4c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep4d rrep4c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep5a VDD rrep5a VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep5b rrep5a rrep5b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep5c rrep5b rrep5c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep5d rrep5c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep6a VDD rrep6a VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep6b rrep6a rrep6b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep6c rrep6b rrep6c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep6d rrep6c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep7a VDD rrep7a VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep7b rrep7a rrep7b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep7c rrep7b rrep7c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep7d rrep7c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep8a VDD rrep8a VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep8b rrep8a rrep8b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep8c rrep8b rrep8c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep8d rrep8c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep9a VDD rrep9a VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep9b rrep9a rrep9b VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep9c rrep9b rrep9c VSS sky130_fd_pr__res_high_po_1p41 l=2.3
xrrep9d rrep9c RN VSS sky130_fd_pr__res_high_po_1p41 l=2.3

* Replica pair and tail unit
* The switches run at half the main switches' density, which keeps the replica
* unit clear of its knee. The diode's drain sits below a quarter copy of the
* switch on VPR, so it matches the unit's drain as well as its gate.
xrsw_a RN GP RTAIL VSS sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 1/4 of the main switch for 1/8 of its current
xrsw_b VDD GN RTAIL VSS sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ matched to xrsw_a
xrtail RTAIL TR VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2 $ tail unit on its own diode
xrcopy TR VPR RDRN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ a quarter of xrsw_a, puts RDRN at RTAIL
xrdiode RDRN TR VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ a quarter unit, large for Vrep matching

* Feed-forward from the first predriver stage
* S1N falls with GP's rise and swings rail to rail, well above Vrep, so a small
* capacitor carries the replica node's charge.
xcff RN S1N sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, charge for the RN step
xcbal VDD S1P sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps S1P and S1N loads equal

* Main follower in deep n-well, p-well 0.45 to 0.58 V above the source
* The gate resistor adds inductance at OUT, which cancels the saturated
* switch's capacitance in the one state.
xrgf RN RG VSS sky130_fd_pr__res_high_po_5p73 l=5.85 $ 450 ohm, about 3 nH more with Cgs/gm
xmf VDD RG OUT PWELL sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247.0 ps=267.5 $ Rrep Cgs/gm under 4 nH, p-well bias gives the headroom

* Replica follower in deep n-well, p-well biased as the main one
xrgr1 RN rgr1 VSS sky130_fd_pr__res_high_po_1p41 l=3.45 $ three segments, 8 times xrgf
xrgr2 rgr1 rgr2 VSS sky130_fd_pr__res_high_po_1p41 l=3.45
xrgr3 rgr2 RGR VSS sky130_fd_pr__res_high_po_1p41 l=3.45
xmrf VDD RGR SR PWELLR sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ 1/8 of xmf

* P-well bias resistors
* The p-well current comes from the DAC's PMOS units, so the bias is a ratio of like resistors.
xrpw PWELL OUT VSS sky130_fd_pr__res_high_po_0p35 l=35.4 $ 40 kohm, 0.55 V at 14 uA until the source junction clamps it
xrpwr1 PWELLR pwr1 VSS sky130_fd_pr__res_high_po_0p35 l=35.4 $ eight units at an eighth of the current
xrpwr2 pwr1 pwr2 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr3 pwr2 pwr3 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr4 pwr3 pwr4 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr5 pwr4 pwr5 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr6 pwr5 pwr6 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr7 pwr6 pwr7 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrpwr8 pwr7 SR VSS sky130_fd_pr__res_high_po_0p35 l=35.4

* Follower sinks, 8 units and 1, bias rising with temperature
xsk1 OUT NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6 $ 125 to 175 uA from NF, 1/gm of the follower 45 to 60 ohm
xsk2 OUT NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk3 OUT NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk4 OUT NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk5 OUT NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk6 OUT NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk7 OUT NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xsk8 OUT NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6
xskr SR NF VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=58.6 ps=58.6

* Degenerated knob
xknob RN KNOB KS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.6 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9 $ up to 1.9 mA at ff_hot, long so its current holds when RN steps
xrdeg KS VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.45 $ 150 ohm, flattens the knob gm

* Sense unit and cascode
xsense SDRN TB VSS VSS sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=16 ad=69.6 as=78.3 pd=484.6 ps=545.2 $ tail unit
* The cascode is an eighth of the output switch, so a code step moves SDRN by
* the same Vgs as it moves the tail node, before the cascode amplifier acts.
xcas SENSE CASG SDRN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 1/8 of xsw_out at 1/8 of its current

* OUT divider and filter, 3 units of 40 kohm
xro1 OUT ro1 VSS sky130_fd_pr__res_high_po_0p35 l=35.4 $ 40 kohm unit
xro2 ro1 OUTF VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xro3 OUTF VSS VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xco OUTF VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, 5 MHz with 27 kohm

* SR divider and filter, 24 units, 8 times the OUT divider
xrs1 SR rs1 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs2 rs1 rs2 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs3 rs2 rs3 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs4 rs3 rs4 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs5 rs4 rs5 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs6 rs5 rs6 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs7 rs6 rs7 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs8 rs7 rs8 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs9 rs8 rs9 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs10 rs9 rs10 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs11 rs10 rs11 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs12 rs11 rs12 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs13 rs12 rs13 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs14 rs13 rs14 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs15 rs14 rs15 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs16 rs15 SRF VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs17 SRF rs17 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs18 rs17 rs18 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs19 rs18 rs19 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs20 rs19 rs20 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs21 rs20 rs21 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs22 rs21 rs22 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs23 rs22 rs23 VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xrs24 rs23 VSS VSS sky130_fd_pr__res_high_po_0p35 l=35.4
xcs SRF VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, same pole as xco

.ends replica
