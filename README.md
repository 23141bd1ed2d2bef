# rasdrv

rasdrv is a 1.25 Gb/s single-ended driver for a laser or an electro-absorption modulator, in SKY130 (sky130A, nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1). It sinks up to 16 mA of modulation current from a 50 ohm line and terminates that line actively. A 1/8 replica of the output current-steering pair makes a copy of the intended output voltage, and a source follower with 1/gm near 50 ohm copies it onto the output. The follower moves in phase with the output, so the modulation current goes to the line while reflections see about 50 ohm. A slow op-amp servo holds the follower at the replica's current density, so the follower's bias goes into a local sink and not through the line. At reset a successive-approximation loop sets the 6-bit tail DAC so that a replica-scale copy of the tail current makes 0.9 V across an external 600 ohm resistor.

```
 DIN ──► predriver ──GP/GN──► outpair (switches, 8-unit tail on TB, dummy to VTT) ──► OUT ── bond wire ── line ── 50 ohm to VTT
                         │                 ▲ TB             │ TAILF
                         └──GP/GN──► replica (1/8 pair, Rrep, feed-forward caps, followers, sinks, knob, sense unit) ──► OUT
                                       ▲ KNOB   │ OUTF, SRF (divided)     │ SENSE
                                servo op-amp ◄──┘                         ▼
 VREF ──► dac (reference, master DAC ─► TB, NB, sense mirror) ──► RREF ── 600 ohm ── VSS
            ▲ CODE[5:0], CALEN           strongarm (RREF vs VREF) ──► CMP ──► cal_sar (SystemVerilog) ──┘
```

## Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: predriver, outpair, replica, opamp, dac, strongarm, and the top level rasdrv |
| rtl/cal_sar.sv | calibration logic; rtl/cal_sar_cosim.sv wraps it for ngspice's d_cosim |
| bench/ | ngspice testbenches (link, cal, s22, stability, startup, and block benches under bench/block), the load, the PRBS7 source and its writer, and the measurement scripts edges.tcl and s22.tcl |
| tests/ | tests of the measurement scripts; tests/cases/make_cases.tcl writes their input waveforms into build/ when the tests run |
| tests/faults/ | deliberate test bugs that signoff plants in a copy of the project |
| signoff/ | the signoff configuration, the locked limits, and the list of open items (signoff/pending) |
| doc/ | design review table and design notes |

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
| CALEN | in | calibration enable from the calibration logic |
| VDD, VSS | supply | 1.62 to 1.98 V core supply and ground |

## Getting started

You need the tools of this project's machine image: ngspice 45, Icarus Verilog, Tcl 8.6 with tcllib, GNU make, the sky130A PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. `make` builds the calibration logic and runs the link testbench at the typical corner, printing its figures. `make test` runs the script tests and then `signoff run signoff/rasdrv.toml` whole, prints signoff/pending and the time of each check, and fails on SIGNOFF FAIL or ERROR. CI runs `.ci/run`, which installs what it needs and runs `make test`.

`signoff` judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds each unmet row with its best figure and each part not built yet.

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from the `signoff run signoff/rasdrv.toml` that `make test` ran on this tree on 2026-12-22. Each row names its testbench. A row that misses the specification's limit is listed in signoff/pending with its cause.

| Row (testbench) | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| PRBS7 bit errors (link) | 0 | 0 | 0 | 0 | 0 | met |
| rise 20-80% at the load (link) | 180 ps | 107.0 | 107.6 | 111.4 | 107.7 | met |
| fall 20-80% at the load (link) | 180 ps | 107.2 | 105.9 | 108.6 | 109.3 | met |
| lock (link) | 64 cycles | 33 | 33 | 33 | 33 | met |
| supply current, PRBS7 (link) | 48 mA at tt | 41.3 | | | | met |
| worst \|S22\|, both states (s22) | -12 dB | -6.0 | -6.5 | -7.4 | -6.4 | missed |
| modulation current after calibration (cal) | 11.4 to 12.6 mA | 10.84 | 11.81 | 10.95 | 10.37 | missed |
| modulation current, five seeds (cal) | 11.4 to 12.6 mA | 10.77 to 11.01 | 11.85 to 12.10 | | | missed at tt |
| servo phase margin (stability) | 55 deg | 86.1 | no crossing | no crossing | 86.0 | missed |
| other loops' phase margin (stability) | 55 deg | 90.3 | 90.7 | 88.3 | 88.4 | met |
| settling after a supply ramp (startup) | 20 us | 3.4 | 6.6 | 7.4 | 2.6 | met |
| rise at 2.5 Gb/s (link, stretch) | 100 ps at tt | 110.3 | | | | missed |

The same runs print these figures for information.

| Figure (testbench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| code found by the logic (link, cal) | 31 | 49 | 49 | 16 |
| load step under data (link) | 10.08 mA | 11.32 mA | 11.00 mA | 8.79 mA |
| tail against eight times the RREF current, ratio_error_pct (cal) | -6.0% | +0.2% | -6.9% | -8.5% |
| replica swing, vrep_mv (cal) | 582 | 662 | 588 | 559 |
| code found by the operating-point search, one state (s22) | 48 | 63 | 63 | 33 |
| follower current, zero and one state (s22) | 1.08, 0.98 mA | 1.02, 0.24 mA | 0.95, 0.52 mA | 1.19, 1.06 mA |
| servo unity-gain frequency (stability) | 182 kHz | 73 kHz (zero state) | 108 kHz (zero state) | 210 kHz |

The whole signoff run took 6.6 minutes on 8 cores, and the longest single run (link) took 4.3 minutes. The model, the logic's own bench and flow, and the drawn core are not built yet, so their rows are listed as open. The servo, S22 and calibration misses come from the first circuit's known faults, which the design notes describe with their causes and fixes.
