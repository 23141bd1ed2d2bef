# Output-stage model records

Written by scripts/records.tcl (make records) on 2026-12-23; do not edit. Each corner's model takes its parameters from that corner's model testbench (calibration transient, then the transistor blocks with the extracted core at the code found), and the rows below are runs of the Verilog-A model alone, so they are model figures.

## Parameters and agreement

| Corner | Code | itail (mA) | vrep (mV) | gain | rout (ohm) | tau_switch (ps) | tau_replica (ps) | swing, transistors (mV) | swing, model (mV) | swing error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 12.285 | 641.9 | 0.830 | 42.9 | 21.2 | 24.0 | 560.5 | 558.2 | 0.40 |
| ss_cold | 33 | 12.100 | 642.4 | 0.782 | 42.6 | 29.5 | 30.1 | 553.5 | 538.0 | 2.81 |
| ss_hot | 39 | 12.227 | 648.7 | 0.825 | 48.5 | 29.0 | 34.4 | 569.7 | 561.2 | 1.48 |
| ff_hot | 15 | 12.312 | 639.7 | 0.862 | 39.6 | 17.0 | 22.6 | 564.6 | 567.0 | 0.43 |

## PRBS7 at two bit rates

| Corner | Bit rate | Rise (ps) | Fall (ps) | Duty-cycle distortion (ps) | Data-dependent jitter (ps) | Bit errors |
|---|---|---|---|---|---|---|
| tt | 1.25 Gb/s | 106.57 | 106.35 | 6.19 | 7.23 | 0 |
| tt | 2.5 Gb/s | 112.73 | 111.10 | 3.33 | 9.14 | 0 |
| ss_cold | 1.25 Gb/s | 110.11 | 109.79 | 5.93 | 7.17 | 0 |
| ss_cold | 2.5 Gb/s | 116.02 | 114.24 | 2.10 | 8.20 | 0 |
| ss_hot | 1.25 Gb/s | 109.98 | 109.78 | 5.87 | 7.03 | 0 |
| ss_hot | 2.5 Gb/s | 114.11 | 112.69 | 3.01 | 9.21 | 0 |
| ff_hot | 1.25 Gb/s | 104.90 | 104.70 | 6.00 | 7.34 | 0 |
| ff_hot | 2.5 Gb/s | 112.45 | 110.66 | 3.39 | 9.03 | 0 |

## Load step over every code

The tail current is taken as a straight line through the DAC's two ends (transistors, zero state), and the model's step of the far-end current under data is (itail x rout + gain x vrep) / (rout + 51.31 ohm), where 51.31 ohm is the termination with the line's and the bond wire's resistance. The calibrated code is marked.

| Corner | Code 0 (mA) | Code 63 (mA) | LSB (uA) | At the calibrated code (mA) | Codes within 11.4 to 12.6 mA |
|---|---|---|---|---|---|
| tt | 9.724 | 13.402 | 58.4 | 11.184 (code 25) | 29 to 49 |
| ss_cold | 9.019 | 12.410 | 53.8 | 10.795 (code 33) | 45 to 63 |
| ss_hot | 9.152 | 12.499 | 53.1 | 11.224 (code 39) | 43 to 63 |
| ff_hot | 10.451 | 14.314 | 61.3 | 11.371 (code 15) | 16 to 35 |
