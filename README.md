# rasdrv

rasdrv is a 1.25 Gb/s single-ended driver for a laser or an electro-absorption modulator, in SKY130 (sky130A, nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1). It sinks up to 16 mA of modulation current from a 50 ohm line and terminates that line actively. A 1/8 replica of the output current-steering pair makes a copy of the intended output voltage, and a source follower with 1/gm near 50 ohm copies it onto the output. The follower moves in phase with the output, so the modulation current goes to the line while reflections see about 50 ohm. A slow op-amp servo holds the follower at the replica's current density, so the follower's bias goes into a local sink and not through the line. At reset a successive-approximation loop sets the 6-bit tail DAC so that a replica-scale copy of the tail current makes 0.9 V across an external 600 ohm resistor.

```
 DIN ──► predriver (CMOS first stage ─S1P/S1N─► resistor-loaded last stage on VPR) ──GP/GN──► outpair (saturated switches,
  CALEN ──┘ (holds one)   ▲ PG        │ S1N (feed-forward)    8-unit tail on TB, dummy to VTT) ──► OUT ── bond wire ── line ── 50 ohm to VTT
                          │           ▼                                  │ TAILF
        rail op-amp ◄── TAILF, VRAIL  replica (1/8 pair on TR, Rrep, followers in biased p-wells, sinks on NF, knob,
                                             sense unit on TB with its cascode) ──► OUT
                                       ▲ KNOB   │ OUTF, SRF (divided)     │ SENSE
                                servo op-amp ◄──┘                         ▼
 VREF ──► dac (reference, VRAIL, master DAC ─► TB, fixed units ─► TR, NB, NF, p-well bias, sense mirror) ──► RREF ── 600 ohm ── VSS
            ▲ CODE[5:0], CALEN           strongarm (RREF vs VREF) ──► CMP ──► cal_sar (SystemVerilog) ──┘
```

While CALEN is high the predriver holds the one state, so the tail is calibrated at the drain voltage that it has when it drives the load. In the one state the output switch runs saturated as the tail's cascode. Its gate level comes from VPR, the rail of the predriver's last stage, which the rail op-amp sets so that the filtered tail node TAILF sits at VRAIL (0.10 V), and the sense cascode holds the sense unit's drain at VRAIL too. The followers' p-wells sit 0.45 to 0.58 V above their sources. Their sinks take NF, which is mostly a copy of the calibrated master current with a PTAT share for its rise with temperature, so the followers carry about 1.0 mA at -40 C and 1.2 mA at 85 C at every process and resistor corner. The replica pair's tail runs from TR, a fixed set of the reference's PMOS units, and Rrep is built from the reference resistor's segment, so the replica swing (0.64 V, where the followers carry about the same current in both states) is a ratio of like resistors at every corner.

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: predriver, outpair, replica, opamp, dac, strongarm, the drawn core (outpair and replica), and the top level rasdrv |
| layout/core.tcl | Magic script that draws the core from the PDK's device generators |
| rtl/cal_sar.sv | calibration logic; rtl/cal_sar_cosim.sv wraps it for ngspice's d_cosim |
| model/rasdrv_out.va | Verilog-A model of the output stage for OpenVAF |
| flow/ | the stock OpenROAD flow's configuration and constraints for cal_sar on sky130hd |
| bench/ | ngspice testbenches (link, startup, core, and block benches under bench/block), the command benches of bench/cal.tcl (cal and drift, and s22 and stability, which run the calibration transient cal.sp first and then their small-signal deck s22.sp or stability.sp at the code that the logic found; cal_op.sp holds the static operating points), the model bench of bench/cal.tcl (model.sp on the transistors, model_run.sp on the Verilog-A model), the logic's Icarus testbenches under bench/logic with their runner logic.tcl, the load, the PRBS7 source and its writer, and the measurement scripts edges.tcl, s22.tcl and figures.tcl |
| scripts/ | the signoff runner that prints the open items and check times, the finger merge of the extracted core (merge_fingers.tcl), the layout picture (layout_png.py), the flow script (flow.tcl), the model records (records.tcl) and the datasheet curves (plots.py) |
| tests/ | tests of the measurement scripts and the finger merge; tests/cases/make_cases.tcl writes their input waveforms into build/ when the tests run |
| tests/faults/ | deliberate test bugs that signoff plants in a copy of the project |
| signoff/ | the signoff configurations of the driver (rasdrv.toml) and of the drawn core (core.toml), the locked limits, and the list of open items (signoff/pending) |
| doc/ | datasheet, model records, design review table, design notes, and the pictures of the curves and of the core's layout |

## Pins and datasheet

The pins, operating conditions, electrical characteristics, typical curves and the model's parameters are in the datasheet, doc/datasheet.md.

## Getting started

You need the tools of this project's machine image: ngspice 45, Icarus Verilog, Magic, Netgen, the KLayout Python module ($PYTHON_EXE), Tcl 8.6 with tcllib, GNU make, the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. `make` builds the calibration logic, draws the core (`make layout`, into build/layout), extracts it (`make extracted`) and runs the link testbench at the typical corner, printing its figures. `make picture` redraws doc/core_layout.png from the layout. `make model` compiles the Verilog-A model with OpenVAF into build/model, and `make flow` runs the stock OpenROAD flow on the calibration logic into build/flow. `make records` runs the model testbench at every corner and then the records that are too long for CI on the model, into doc/records.md, and `make plots` redraws the datasheet's curves (it installs matplotlib into a virtual environment under build/). `make test` runs the script tests and then `signoff run` whole on signoff/core.toml and on signoff/rasdrv.toml, prints signoff/pending and the time of each check, and fails on SIGNOFF FAIL or ERROR. CI runs `.ci/run`, which installs what it needs and runs `make test`.

`signoff` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds each unmet row with its best figure and each part not built yet.

## Operating notes

Hold RSTN low for at least 20 us after the supply is up and before every recalibration. The servo settles in up to 14.1 us (start-up bench at ss_cold, CI run of 822bc5a), and a calibration that starts before it has settled lands up to about 3 LSB off. With ff transistors the calibration lands up to several LSB above the code of settled operating points even with the servo settled (19 against 15 at ff, 1.98 V, 85 C with 600 ohm, and 14 against 12 at ff, 1.98 V, -40 C with 594 ohm), because the master diode's drain and the sense unit's drain are still moving at each decision. The modulation current is set at the temperature of calibration (see the datasheet's Start-up and calibration). Lock then takes 57 cycles of the 50 MHz clock, because the logic waits 32 cycles for the sense path before the first trial.

## Layout

The core (output pair, replica, followers, sinks, knob, sense unit and cascode, dividers, filters and their MIM capacitors) is drawn by layout/core.tcl from the PDK's Magic device generators. The ten tail units sit in one common-centroid row between dummies, with the sense and replica units at the centre and the TR diode beside the replica unit. The replica switch pieces sit between the four pieces of each main switch, with the replica diode's copy switch at the centre, and each follower has its own deep n-well whose p-well tap is its own net (PWELL, PWELLR), biased from the DAC and tied to the source through a 40 kohm resistor (eight of them for the replica follower). Every port is labelled on its metal3 trunk at the left. signoff/core.toml checks DRC and LVS and runs the core testbench on Magic's extraction (capacitance only). The driver's configuration simulates the same extraction with the parallel fingers merged (scripts/merge_fingers.tcl), which runs three times faster and gives the core bench edge within 0.3 ps of Magic's netlist.

![Layout of the core](doc/core_layout.png)

## Results

The figures below come from the `.ci/run` of commit 822bc5a on 2026-12-23 in a fresh clone with an empty HOME (`make test`, which ran `signoff run` on signoff/core.toml and signoff/rasdrv.toml). It ended in SIGNOFF PASS for the core and SIGNOFF OPEN for the driver: the one row that failed, S22 at 6 LSB above the code at ff_hot, is listed in signoff/pending, so the driver is not signed off. Each row names its testbench. The core row is measured on Magic's extraction of the drawn core. Every row of the driver is measured with the extracted core (capacitance only, parallel fingers merged) and the other blocks (predriver, op-amps, DAC, comparator) as schematics, which have no layout, so signoff labels these figures schematic. The model rows compare the Verilog-A model with those transistors at the same corner.

| Row (testbench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| edge of the core alone, extracted (core) | 180 ps | 141.6 | 133.5 | 158.1 | 168.9 | met |
| PRBS7 bit errors (link) | 0 | 0 | 0 | 0 | 0 | met |
| rise 20-80% at the load (link) | 180 ps | 122.6 | 124.9 | 128.7 | 117.5 | met |
| fall 20-80% at the load (link) | 180 ps | 95.9 | 95.5 | 101.5 | 95.6 | met |
| lock (link) | 64 cycles | 57 | 57 | 57 | 57 | met |
| supply current, PRBS7 (link) | 48 mA at tt | 33.7 | | | | met |
| worst \|S22\|, both states (s22) | -12 dB | -14.4 | -14.2 | -13.0 | -13.6 | met |
| modulation current after calibration (cal) | 11.4 to 12.6 mA | 11.97 | 11.93 | 12.05 | 11.85 | met |
| modulation current, five seeds (cal) | 11.4 to 12.6 mA | 11.93 to 12.12 | 11.83 to 12.05 | | | met |
| servo phase margin (stability) | 55 deg | 63.8 | 67.5 | 73.2 | 63.3 | met |
| other loops' phase margin, rail loop included (stability) | 55 deg | 70.0 | 70.1 | 67.9 | 68.2 | met |
| settling after a supply ramp (startup) | 20 us | 8.6 | 14.1 | 8.8 | 6.4 | met |
| swing of the model against the transistors (model) | 5% | 0.40 | 2.81 | 1.48 | 0.43 | met |
| failures of the logic's testbench (logic) | 0 | 0 | | | | met |
| outputs unknown after reset (logic) | 0 | 0 | | | | met |
| setup slack at the slow corner, 5% derate (flow) | 0 ns | 9.30 | | | | met |
| hold slack at the fast corner, 5% derate (flow) | 0 ns | 0.24 | | | | met |
| routing violations (flow) | 0 | 0 | | | | met |
| rise at 2.5 Gb/s (link, stretch) | 100 ps at tt | 122.1 | | | | missed |
| data-dependent jitter of the model on PRBS7 (model, stretch) | 25 ps | 7.2 | 7.2 | 7.0 | 7.3 | met |

The DRC of the core shows no error and its LVS matches. The four planted faults (servo compensation, twice; eleven TR lines left out; the trial bit on the wrong comparator polarity) were each caught. The project's own rows, from the plan's repairs, in the same run:

| Row (testbench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| lowest current after a temperature move (drift) | 11.4 mA | 11.79 | 11.74 | 11.85 | 11.68 | met |
| highest current after a temperature move (drift) | 12.6 mA | 12.26 | 12.16 | 12.28 | 12.05 | met |
| code found (cal) | 1 to 62 | 25 | 33 | 39 | 15 | met |
| code with DIN high less code with DIN low (cal) | 1 LSB | 0 | 0 | 0 | 0 | met |
| SDRN against TAILF at the first decision (cal) | 10 mV | -0.2 | -0.3 | -0.1 | 0.0 | met |
| tail against eight sense units, ratio_error_pct (cal) | 1% at tt | 0.18 | | | | met |
| replica swing (cal) | 627.2 to 652.8 mV | 641.9 | 642.4 | 648.7 | 639.7 | met |
| worst \|S22\| at 6 LSB either side (s22) | -12 dB | -12.6 | -13.4 | -12.0 | -11.2 | missed |

Each corner's rows use its own reference resistor: 600 ohm at tt, 606 ohm at ss_cold and ff_hot, and 594 ohm at ss_hot, the drift rows included.

Three rows came after that run: S22 with ff transistors at -40 C and with ff_hot's nominal resistor, and the servo's margin at ff and -40 C. Their figures come from `signoff sim signoff/rasdrv.toml s22` and `stability` runs of the present circuit with the extracted core, not from a CI run. S22 fails the specification's -12 dB at ff, 1.98 V, -40 C with a 594 ohm resistor, in the one state.

| Row (testbench) | Limit | Figure | Status |
|---|---|---|---|
| worst \|S22\|, ff at -40 C, 1.62 and 1.98 V, RREF 594, 600 and 606 ohm (s22) | -12 dB | -11.51 dB at 1.98 V and 594 ohm (code 14), -12.47 to -13.94 dB in the four cases at 600 and 606 ohm | missed |
| worst \|S22\|, ff_hot with RREF 600 ohm (s22) | -12 dB | -12.71 dB (code 19) | met |
| servo phase margin, ff at 1.98 V and -40 C, RREF 600 ohm (stability) | 55 deg | 59.0 deg | met |

The CI run of b0e20ae gave the same figures and -12.47 dB at 1.62 V with 594 ohm (code 14). The design notes give the causes of the open items. The whole CI run took 27 minutes on 8 cores, of which signoff took 25.3 minutes for the driver, 20.3 of them for the testbenches and 4.9 for the planted faults.
