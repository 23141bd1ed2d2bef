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

While CALEN is high the predriver holds the one state, so the tail is calibrated at the drain voltage that it has when it drives the load. In the one state the output switch runs saturated as the tail's cascode. Its gate level comes from VPR, the rail of the predriver's last stage, which the rail op-amp sets so that the filtered tail node TAILF sits at VRAIL (0.10 V), and the sense cascode holds the sense unit's drain at VRAIL too. The followers' p-wells sit about 0.4 V above their sources, and their sinks take NF, a bias that rises with temperature, so 1/gm stays near 50 ohm. The replica pair's tail runs from TR, a fixed set of the reference's PMOS units, and Rrep is built from the reference resistor's segment, so the replica swing (0.64 V, where the followers carry about the same current in both states) is a ratio of like resistors at every corner.

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: predriver, outpair, replica, opamp, dac, strongarm, the drawn core (outpair and replica), and the top level rasdrv |
| layout/core.tcl | Magic script that draws the core from the PDK's device generators |
| rtl/cal_sar.sv | calibration logic; rtl/cal_sar_cosim.sv wraps it for ngspice's d_cosim |
| bench/ | ngspice testbenches (link, startup, core, and block benches under bench/block), the command benches of bench/cal.tcl (cal and drift, and s22 and stability, which run the calibration transient cal.sp first and then their small-signal deck s22.sp or stability.sp at the code that the logic found; cal_op.sp holds the static operating points), the load, the PRBS7 source and its writer, and the measurement scripts edges.tcl, s22.tcl and figures.tcl |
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
| VTT | supply | return of the dummy resistor, 0.93 V board rail, the same as the far-end termination's rail; every testbench sets it from one `.param vtt` default |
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

The core (output pair, replica, followers, sinks, knob, sense unit and cascode, dividers, filters and their MIM capacitors) is drawn by layout/core.tcl from the PDK's Magic device generators. The ten tail units sit in one common-centroid row between dummies, with the sense and replica units at the centre and the TR diode beside the replica unit. The replica switch pieces sit between the four pieces of each main switch, with the replica diode's copy switch at the centre, and each follower has its own deep n-well whose p-well tap is its own net (PWELL, PWELLR), biased from the DAC and tied to the source through a 40 kohm resistor (eight of them for the replica follower). Every port is labelled on its metal3 trunk at the left. signoff/core.toml checks DRC and LVS and runs the core testbench on Magic's extraction (capacitance only). The driver's configuration simulates the same extraction with the parallel fingers merged (scripts/merge_fingers.tcl), which runs three times faster and gives the core bench edge within 0.3 ps of Magic's netlist.

![Layout of the core](doc/core_layout.png)

## Results

The figures below come from the `.ci/run` of commit 174f2fa on 2026-12-23 in a fresh clone with an empty HOME (`make test`, which ran `signoff run` on signoff/core.toml and signoff/rasdrv.toml). The commits after it change documents only. Each row names its testbench. The core row is measured on Magic's extraction of the drawn core. Every row of the driver is measured with the extracted core (capacitance only, parallel fingers merged) and the other blocks (predriver, op-amps, DAC, comparator) as schematics, which have no layout, so signoff labels these figures schematic. A row that misses the specification's limit is listed in signoff/pending with its cause.

| Row (testbench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| edge of the core alone, extracted (core) | 180 ps | 115.4 | 111.2 | 108.5 | 121.6 | met |
| PRBS7 bit errors (link) | 0 | 0 | 0 | 0 | 0 | met |
| rise 20-80% at the load (link) | 180 ps | 107.5 | 108.4 | 110.7 | 105.0 | met |
| fall 20-80% at the load (link) | 180 ps | 115.7 | 110.4 | 112.2 | 118.7 | met |
| lock (link) | 64 cycles | 57 | 57 | 57 | 57 | met |
| supply current, PRBS7 (link) | 48 mA at tt | 46.1 | | | | met |
| worst \|S22\|, both states (s22) | -12 dB | -4.6 | -5.2 | -5.2 | -4.1 | missed |
| modulation current after calibration (cal) | 11.4 to 12.6 mA | 12.09 | 11.90 | 11.82 | 12.05 | met |
| modulation current, five seeds (cal) | 11.4 to 12.6 mA | 12.00 to 12.18 | 11.75 to 11.94 | | | met |
| servo phase margin (stability) | 55 deg | 58.7 | 62.0 | 65.1 | 58.3 | met |
| other loops' phase margin (stability) | 55 deg | 62.0 | 63.1 | 65.0 | 60.0 | met |
| settling after a supply ramp (startup) | 20 us | 8.0 | 12.9 | 9.1 | 5.1 | met |
| rise at 2.5 Gb/s (link, stretch) | 100 ps at tt | 112.7 | | | | missed |

The DRC of the core shows no error and its LVS matches. The project's own rows, from the plan's repairs, in the same run:

| Row (testbench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| lowest current after a temperature move (drift) | 11.4 mA | 11.78 | 11.64 | 11.69 | 11.79 | met |
| highest current after a temperature move (drift) | 12.6 mA | 12.33 | 12.08 | 12.14 | 12.48 | met |
| code found (cal) | 1 to 62 | 44 | 49 | 57 | 39 | met |
| code with DIN high less code with DIN low (cal) | 1 LSB | 0 | 0 | 0 | 0 | met |
| SDRN against TAILF at the first decision (cal) | 10 mV | -0.1 | -0.1 | 0.0 | 0.0 | met |
| tail against eight sense units, ratio_error_pct (cal) | 1% at tt | -0.30 | | | | met |
| replica swing (cal) | 588 to 612 mV | 606.9 | 593.4 | 603.9 | 600.2 | met |
| worst \|S22\| at 6 LSB either side (s22) | -12 dB | -4.2 | -4.7 | -4.8 | -3.8 | missed |

The s22 and stability testbenches run the calibration transient of the cal testbench first and judge the code that the logic finds there, the same code as the cal testbench's at every corner. Every calibration transient and the link testbench start from the operating point of the reset state, and KNOB reads the same at time zero and at the first trial. The same runs print these figures for information.

| Figure (testbench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settled load step under data, load_step_ma (link) | 11.89 mA | 11.78 mA | 11.79 mA | 11.72 mA |
| servo movement over the PRBS7 period, knob_drift_mv (link) | 0.7 mV | 1.9 mV | 1.9 mV | -1.5 mV |
| duty-cycle distortion at the load, dcd_ps (link) | 23.7 ps | 31.5 ps | 32.4 ps | 34.9 ps |
| replica node rise and fall 20-80% (link) | 61, 120 ps | 74, 103 ps | 84, 125 ps | 56, 230 ps |
| follower current, zero and one state (cal) | 0.78, 1.43 mA | 0.69, 1.43 mA | 0.78, 1.13 mA | 0.82, 1.59 mA |
| S22 zero and one state (s22) | -11.0, -4.6 dB | -10.8, -5.2 dB | -9.6, -5.2 dB | -11.4, -4.1 dB |
| servo unity-gain frequency, zero state (stability) | 129 kHz | 57 kHz | 80 kHz | 157 kHz |

The load step under data is read at the ends of PRBS7's longest runs, where the line's skin-effect tail still leaves about 1.7%. It is 1.7%, 1.0%, 0.3% and 2.7% below the modulation current of the cal testbench, and the 2.7% at ff_hot is listed in signoff/pending, because KNOB starts there 25 mV from the balance that it reaches under data.

The five mismatch seeds of the cal bench print, in order of seed (code, ratio_error_pct, im_ma, vrep_mv):

| Corner | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|
| tt | 43, -0.78%, 12.00 mA, 601.7 mV | 43, -0.64%, 12.01 mA, 595.6 mV | 45, 0.94%, 12.16 mA, 604.9 mV | 47, 0.61%, 12.11 mA, 602.6 mV | 43, -0.48%, 12.18 mA, 613.6 mV |
| ss_cold | 49, -0.59%, 11.80 mA, 586.8 mV | 47, -0.41%, 11.75 mA, 580.2 mV | 47, 1.58%, 11.90 mA, 591.6 mV | 51, 1.09%, 11.92 mA, 589.1 mV | 46, -0.30%, 11.94 mA, 601.2 mV |

The whole CI run took 17.9 minutes on 8 cores, of which signoff took 0.7 minutes for the core and 17.1 minutes for the driver. The longest single runs were the link bench (8.1 minutes at one corner) and the drift command bench (4.6 minutes at one corner). The model, the logic's own bench and flow are not built yet, so their rows are listed as open. The design notes give the causes of the S22 misses with three attempts, of the calibration's settling within a trial, and of the load step at ff_hot.
