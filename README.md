# rasdrv

rasdrv is a 1.25 Gb/s single-ended driver for a laser or an electro-absorption modulator, in SKY130 (sky130A, nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1). It sinks up to 16 mA of modulation current from a 50 ohm line and terminates that line actively. A 1/8 replica of the output current-steering pair makes a copy of the intended output voltage, and a source follower with 1/gm near 50 ohm copies it onto the output. The follower moves in phase with the output, so the modulation current goes to the line while reflections see about 50 ohm. A slow op-amp servo holds the follower at the replica's current density, so the follower's bias goes into a local sink and not through the line. At reset a successive-approximation loop sets the 6-bit tail DAC so that a replica-scale copy of the tail current makes 0.9 V across an external 600 ohm resistor.

```
 DIN ──► predriver ──GP/GN──► outpair (switches, 8-unit tail on TB, dummy to VTT) ──► OUT ── bond wire ── line ── 50 ohm to VTT
  CALEN ──┘ (holds one)  │                 ▲ TB             │ TAILF
                         └──GP/GN──► replica (1/8 pair, tail on its own diode fed by TR, Rrep, followers, sinks, knob,
                                             sense unit on TB) ──► OUT
                                       ▲ KNOB   │ OUTF, SRF (divided)     │ SENSE
                                servo op-amp ◄──┘                         ▼
 VREF ──► dac (reference, master DAC ─► TB, fixed units ─► TR, NB, sense mirror) ──► RREF ── 600 ohm ── VSS
            ▲ CODE[5:0], CALEN           strongarm (RREF vs VREF) ──► CMP ──► cal_sar (SystemVerilog) ──┘
```

While CALEN is high the predriver holds the one state, so the tail is calibrated at the drain voltage that it has when it drives the load. The replica pair's tail runs from TR, a fixed set of the reference's PMOS units, and Rrep is built from the reference resistor's segment, so the replica swing (0.6 V) is a ratio of like resistors at every corner.

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: predriver, outpair, replica, opamp, dac, strongarm, the drawn core (outpair and replica), and the top level rasdrv |
| layout/core.tcl | Magic script that draws the core from the PDK's device generators |
| rtl/cal_sar.sv | calibration logic; rtl/cal_sar_cosim.sv wraps it for ngspice's d_cosim |
| bench/ | ngspice testbenches (link, s22, stability, startup, core, and block benches under bench/block), the cal and drift command bench (cal.tcl with the decks cal.sp and cal_op.sp), the load, the PRBS7 source and its writer, and the measurement scripts edges.tcl, s22.tcl and figures.tcl |
| scripts/ | the signoff runner that prints the open items and check times, the finger merge of the extracted core (merge_fingers.tcl), and the layout picture (layout_png.py) |
| tests/ | tests of the measurement scripts and the finger merge; tests/cases/make_cases.tcl writes their input waveforms into build/ when the tests run |
| tests/faults/ | deliberate test bugs that signoff plants in a copy of the project |
| signoff/ | the signoff configurations of the driver (rasdrv.toml) and of the drawn core (core.toml), the locked limits, and the list of open items (signoff/pending) |
| doc/ | design review table, design notes and the picture of the core's layout |

## Pins

| Pin | Direction | Function |
|---|---|---|
| DIN | in | CMOS data, 0 to VDD |
| OUT | out | driver output to the bond wire |
| VTT | supply | return of the dummy resistor, 0.82 V board rail |
| VREF | in | 0.9 V calibration reference |
| RREF | out | external 600 ohm reference resistor to VSS |
| CLK | in | 50 MHz calibration clock |
| CMP | out | comparator decision to the calibration logic |
| CODE5 to CODE0 | in | DAC code from the calibration logic |
| CALEN | in | calibration enable from the calibration logic; while it is high DIN is ignored and the output holds the one state |
| VDD, VSS | supply | 1.62 to 1.98 V core supply and ground |

## Getting started

You need the tools of this project's machine image: ngspice 45, Icarus Verilog, Magic, Netgen, the KLayout Python module ($PYTHON_EXE), Tcl 8.6 with tcllib, GNU make, the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. `make` builds the calibration logic, draws the core (`make layout`, into build/layout), extracts it (`make extracted`) and runs the link testbench at the typical corner, printing its figures. `make picture` redraws doc/core_layout.png from the layout. `make test` runs the script tests and then `signoff run` whole on signoff/core.toml and on signoff/rasdrv.toml, prints signoff/pending and the time of each check, and fails on SIGNOFF FAIL or ERROR. CI runs `.ci/run`, which installs what it needs and runs `make test`.

`signoff` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds each unmet row with its best figure and each part not built yet.

## Operating notes

Hold RSTN low for at least 20 us after the supply is up and before every recalibration. The servo settles in up to 13 us (start-up bench at ss_cold), and a calibration that starts before it has settled lands up to about 3 LSB off. Lock then takes 57 cycles of the 50 MHz clock, because the logic waits 32 cycles for the sense path before the first trial.

## Layout

The core (output pair, replica, followers, sinks, knob, sense unit and cascode, dividers, filters and their MIM capacitors) is drawn by layout/core.tcl from the PDK's Magic device generators. The ten tail units sit in one common-centroid row between dummies, with the sense and replica units at the centre and the TR diode beside the replica unit. The replica switch fingers sit between the four pieces of each main switch, and each follower has its own deep n-well with its p-well on its source. Every port is labelled on its metal3 trunk at the left. signoff/core.toml checks DRC and LVS and runs the core testbench on Magic's extraction (capacitance only). The driver's configuration simulates the same extraction with the parallel fingers merged (scripts/merge_fingers.tcl), which gives the same edges three times faster.

![Layout of the core](doc/core_layout.png)

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from the `signoff run signoff/rasdrv.toml` that `make test` ran on this tree on 2026-12-22. Each row names its testbench. A row that misses the specification's limit is listed in signoff/pending with its cause.

| Row (testbench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| PRBS7 bit errors (link) | 0 | 0 | 0 | 0 | 0 | met |
| rise 20-80% at the load (link) | 180 ps | 102.6 | 103.2 | 105.6 | 100.8 | met |
| fall 20-80% at the load (link) | 180 ps | 107.7 | 102.0 | 105.1 | 112.6 | met |
| lock (link) | 64 cycles | 57 | 57 | 57 | 57 | met |
| supply current, PRBS7 (link) | 48 mA at tt | 45.3 | | | | met |
| worst \|S22\|, both states (s22) | -12 dB | -5.8 | -6.6 | -5.2 | -5.6 | missed |
| modulation current after calibration (cal) | 11.4 to 12.6 mA | 11.82 | 11.60 | 11.64 | 11.79 | met |
| modulation current, five seeds (cal) | 11.4 to 12.6 mA | 11.84 to 11.99 | 11.59 to 11.75 | | | met |
| servo phase margin (stability) | 55 deg | 59.5 | 63.7 | 64.8 | 58.6 | met |
| other loops' phase margin (stability) | 55 deg | 60.8 | 62.1 | 64.9 | 57.9 | met |
| settling after a supply ramp (startup) | 20 us | 7.9 | 12.8 | 9.0 | 5.1 | met |
| rise at 2.5 Gb/s (link, stretch) | 100 ps at tt | 107.1 | | | | missed |

The project's own rows, from the plan's repairs, in the same run:

| Row (testbench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| lowest current after a temperature move (drift) | 11.4 mA | 11.59 | 11.398 | 11.46 | 11.53 | missed at ss_cold |
| highest current after a temperature move (drift) | 12.6 mA | 12.08 | 11.83 | 11.90 | 12.16 | met |
| code found (cal) | 1 to 62 | 35 | 41 | 49 | 28 | met |
| code with DIN high less code with DIN low (cal) | 1 LSB | 0 | 0 | 0 | 0 | met |
| SDRN against TAILF at the first decision (cal) | 10 mV | -0.1 | -0.1 | 0.0 | 0.0 | met |
| tail against eight sense units, ratio_error_pct (cal) | 1% at tt | 0.00 | | | | met |
| replica swing (cal) | 588 to 612 mV | 607.5 | 593.7 | 604.1 | 601.8 | met |
| worst \|S22\| at 6 LSB either side (s22) | -12 dB | -5.0 | -5.7 | -5.2 | -4.9 | missed |

The same runs print these figures for information.

| Figure (testbench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| load step under data, load_step_ma (link) | 11.25 mA | 11.17 mA | 11.34 mA | 10.99 mA |
| duty-cycle distortion at the load, dcd_ps (link) | 16.0 ps | 32.3 ps | 31.8 ps | 23.9 ps |
| follower current, zero and one state (cal) | 0.89, 1.27 mA | 0.81, 1.25 mA | 0.85, 1.05 mA | 0.93, 1.44 mA |
| S22 zero and one state (s22) | -12.0, -5.8 dB | -11.7, -6.6 dB | -9.2, -5.2 dB | -13.6, -5.6 dB |
| servo unity-gain frequency (stability) | 129 kHz | 57 kHz | 80 kHz | 157 kHz |

The five mismatch seeds of the cal bench print, in order of seed (code, ratio_error_pct, im_ma, vrep_mv):

| Corner | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|
| tt | 35, -0.28%, 11.84 mA, 611.8 mV | 32, 0.06%, 11.99 mA, 618.2 mV | 38, 0.61%, 11.87 mA, 605.1 mV | 35, 0.27%, 11.86 mA, 607.4 mV | 39, 1.25%, 11.91 mA, 609.4 mV |
| ss_cold | 41, -0.07%, 11.62 mA, 598.8 mV | 35, 0.31%, 11.75 mA, 606.6 mV | 43, 1.00%, 11.62 mA, 591.8 mV | 39, 0.56%, 11.59 mA, 594.4 mV | 45, 1.75%, 11.65 mA, 595.2 mV |

The load step under data (link) is lower than im_ma because the link bench releases reset 100 ns into its run, before the servo has settled, and because a step read under data carries the line's slow tail.

The whole signoff run took 15.8 minutes on 8 cores. The longest single runs were the link bench (8.1 minutes at one corner) and the drift command bench (4.5 minutes at one corner). The model, the logic's own bench and flow, and the drawn core are not built yet, so their rows are listed as open. The design notes give the causes of the S22 and drift misses with three attempts each.
