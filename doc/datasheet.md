# rasdrv datasheet

rasdrv is a 1.25 Gb/s single-ended driver for a laser or an electro-absorption modulator, made in SKY130 (sky130A). It sinks a calibrated 12 mA modulation current from a 50 ohm line and terminates the line actively. A 1/8 replica of the output pair sets the level of a source follower whose 1/gm is near 50 ohm, so the modulation current goes to the line while reflections are absorbed. A slow servo holds the follower at the replica's DC level. After reset a 6-bit successive-approximation loop sets the tail DAC against an external 600 ohm resistor and a 0.9 V reference.

## Pins

| Pin | Direction | Function |
|---|---|---|
| DIN | in | CMOS data, 0 to VDD |
| OUT | out | driver output to the bond wire |
| VTT | supply | return of the dummy resistor, the 0.93 V board rail of the far-end termination |
| VREF | in | 0.9 V calibration reference |
| RREF | out | external 600 ohm reference resistor to VSS |
| CLK | in | 50 MHz calibration clock |
| CMP | out | comparator decision to the calibration logic |
| CODE5 to CODE0 | in | DAC code from the calibration logic |
| CALEN | in | calibration enable; while it is high DIN is ignored and the output holds the one state |
| VDD, VSS | supply | core supply and ground |

The calibration logic cal_sar has the ports clk, rstn (active low), cmp, code[5:0], calen and lock. It holds code 32 with CALEN high in reset.

## Operating conditions

| Parameter | Value |
|---|---|
| VDD | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| VTT (board rail of the far-end termination and of the VTT pin) | 0.93 V |
| Reference resistor at RREF | 600 ohm, 1% |
| VREF | 0.9 V |
| CLK | 50 MHz |
| DIN | CMOS levels, through 50 ohm, edges of 60 ps or faster |
| Load | bond wire of 1 nH, 50 ohm line, 50 ohm to VTT at the far end |
| Capacitance at OUT, pad and ESD protection included | 0.15 pF, as in every figure of this datasheet |
| RSTN low after the supply is up and before every recalibration | 20 us or more |

## Electrical characteristics

All rows come from the `.ci/run` named in the README's Results. The driver's rows use the extracted core (capacitance only) with the predriver, op-amps, DAC and comparator as schematics. The model rows come from the Verilog-A model with parameters taken at the same corner. The corners are tt, ss at 1.62 V and -40 C, ss at 1.62 V and 85 C, and ff at 1.98 V and 85 C, and their rows use a reference resistor of 600 ohm at tt, 606 ohm at ss at -40 C and at ff, and 594 ohm at ss at 85 C. The rows below the table for ff at -40 C and for ff at 85 C with 600 ohm name their resistor.

| Parameter | Specification | Least | Greatest | Source |
|---|---|---|---|---|
| 20-80% rise at the far-end termination | 180 ps at most | 117.5 ps | 128.7 ps | link, extracted core |
| 20-80% fall at the far-end termination | 180 ps at most | 95.5 ps | 101.5 ps | link, extracted core |
| worst \|S22\| from 10 MHz to 1 GHz, both data states | -12 dB at most | -14.4 dB | -13.0 dB | s22, extracted core |
| modulation current after calibration | 11.4 to 12.6 mA | 11.85 mA | 12.05 mA | cal, extracted core |
| modulation current, five mismatch seeds at tt and ss_cold | 11.4 to 12.6 mA | 11.83 mA | 12.12 mA | cal, extracted core |
| modulation current after a temperature move from -40 to 85 C, 606 ohm at ss at -40 C and at ff, 594 ohm at ss at 85 C | 11.4 to 12.6 mA | 11.68 mA | 12.28 mA | drift, extracted core |
| cycles from reset release to lock | 64 at most | 57 | 57 | link, whole circuit |
| servo phase margin | 55 deg at least | 63.3 deg | 73.2 deg | stability |
| phase margin of the other loops (reference, sense cascode, rail) | 55 deg at least | 67.9 deg | 70.1 deg | stability |
| settling after a 10 us supply ramp | 20 us at most | 6.4 us | 14.1 us | startup |
| supply current of VDD and VTT, PRBS7, tt | 48 mA at most | 33.7 mA | | link, extracted core |
| swing of the model against the transistors | 5% at most | 0.40% | 2.81% | model |
| data-dependent jitter of the model on PRBS7 (stretch) | 25 ps at most | 7.0 ps | 7.3 ps | model |
| 20-80% rise at 2.5 Gb/s, tt (stretch) | 100 ps at most | 122.1 ps | | link, extracted core, missed |

|S22| fails the specification's -12 dB at ff, 1.98 V, -40 C with a 594 ohm resistor, in the one state: it reads -11.51 dB there at code 14, the code that the calibration finds, and -12.47 to -13.94 dB in the other five cases at ff and -40 C (both supplies, 594 to 606 ohm). With 600 ohm at ff_hot it reads -12.71 dB (code 19), and the servo's phase margin at ff, 1.98 V, -40 C with 600 ohm is 59.0 degrees. These figures come from `signoff sim` runs of the present circuit with the extracted core and agree with the CI run of b0e20ae, which is not the run named in the README's Results.

|S22| at 6 LSB above the calibrated code reads -11.2 dB at ff_hot in the one state, outside -12 dB, and the load step under data is 6 to 8% below the static modulation current. Both are open items of signoff/pending, with their causes in the design notes.

## Typical curves

![Far-end voltage of the transistors and of the model on PRBS7 at tt](far_end.png)

The model has no delay, so its curve is moved by its lag behind the transistors' first edge.

![|S22| in both data states at each corner](s22.png)

The solid lines are the zero state and the dashed lines the one state, at the code that each corner's calibration found.

## Start-up and calibration

Hold RSTN low for at least 20 us after VDD is up. The bias and the servo settle within 14.1 us of a 10 us supply ramp at ss_cold. In reset the logic holds code 32 and CALEN high, and the output holds the one state. After RSTN rises the logic waits 32 cycles for the sense cascode, then tries six bits of four cycles each, MSB first, and keeps a bit while RREF stays below VREF. LOCK rises after 57 cycles, CALEN falls in the same cycle, which switches in the DAC's half-LSB unit and turns off the current into RREF, and DIN then drives the output. DIN is ignored while CALEN is high. To recalibrate, assert RSTN again for 20 us.

The modulation current is set at the temperature at which the part calibrates, and the code then holds. The reference current follows the on-chip resistor, so a later move between -40 and 85 C shifts the current. The drift testbench with 600 ohm reads 11.67 to 12.31 mA at ff, 1.98 V, and 11.79 to 12.28 mA at ss, 1.62 V, over moves between -40, 27 and 85 C (schematic runs with the extracted core, not CI), so the margin to 11.4 to 12.6 mA is small. If your part must hold that window after such a move, recalibrate it after the move.

With ff transistors the calibration lands up to several LSB above the code that settled operating points give (19 against 15 at ff, 1.98 V, 85 C with 600 ohm, and 14 against 12 at ff, 1.98 V, -40 C with 594 ohm), because the master diode's drain and the sense unit's drain are still moving at each decision. The load current stays inside 11.4 to 12.6 mA there.

The logic routes with no violation on sky130hd through the stock OpenROAD flow (`make flow`). With a 5% derate its worst setup slack is 9.30 ns at the slow corner and its worst hold slack 0.24 ns at the fast corner (flow bench in the same CI run).

## Output-stage model

The Verilog-A model model/rasdrv_out.va has the ports din, out and vtt. Compile it with `make model` and load build/model/rasdrv_out.osdi with ngspice's `osdi` command, then place it as an N device:

```
ndrv din out vtt stage
.model stage rasdrv_out vdd=1.8 itail=12.285m vrep=0.642 vzero=-50.8m gain=0.830 rout=42.9 cout=0 tau_switch=21.2p tau_replica=24.0p
```

| Parameter | Meaning | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| itail | tail current at the calibrated code (mA) | 12.285 | 12.100 | 12.227 | 12.312 |
| vrep | replica swing (mV) | 641.9 | 642.4 | 648.7 | 639.7 |
| gain | follower gain from the replica node under data | 0.830 | 0.782 | 0.825 | 0.862 |
| rout | port resistance at 20 MHz, mean of both states (ohm) | 42.9 | 42.6 | 48.5 | 39.6 |
| cout | port capacitance at 300 MHz, floored at zero (pF) | 0 | 0 | 0.206 | 0.021 |
| tau_switch | pole of the switch drive (ps) | 21.2 | 29.5 | 29.0 | 17.0 |
| tau_replica | pole of the replica node (ps) | 24.0 | 30.1 | 34.4 | 22.6 |
| vzero | follower level against VTT in the zero state (mV) | -50.8 | -70.4 | -43.9 | -37.7 |

The model's swing at the far end lies within 0.4 to 2.8% of the transistors' on the same PRBS7 stream. Its edges read 105 to 110 ps for both rise and fall, where the transistors read 120 to 127 ps rising and 102 to 104 ps falling, and its data-dependent jitter (7.0 to 7.3 ps) is about half the transistors' (11.4 to 14.7 ps), so treat the model's jitter as a low estimate.

These parameters and figures come from the model testbench runs that `make records` made on this commit's circuit (build/records). doc/records.md holds the model's records at both bit rates and its load step over every code, made by `make records`.
