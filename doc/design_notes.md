# Design notes

Each note records a failure met while the driver was designed or checked, with its cause and the fix. Figures name the run that made them and are schematic figures unless a note says otherwise.

## Link bench measured nothing at first

The first run of the link bench (`signoff sim signoff/rasdrv.toml link --corner tt`) printed no lock time and a code of 0. Its control section took `vdd` as the supply node's waveform instead of the parameter, so the threshold for the lock measure was a vector, and the `>` in the code sum was read as an output redirection. The supply parameter now reaches the control section under its own name (`supply`), and the comparison uses `gt`.

## Calibration clocked twice per cycle

With the bench fixed, the link bench at tt locked after 17 cycles, where the logic needs 33 (8 wait cycles, 6 trials of 4, and the lock cycle). The clock's adc_bridge had in_low = 0.4 VDD and in_high = 0.6 VDD, and an input between the two is unknown, so every clock edge reached Icarus as 0 to x and x to 1, two rising edges. Each trial then lasted 40 ns instead of 80 ns, and the first trial was decided before RREF had settled. The clock, reset and comparator bridges now have in_low equal to in_high.

## Bit errors at 2.5 Gb/s from the edge script

The link bench at 2.5 Gb/s reported 64 bit errors on a clean eye. bench/edges.tcl took the first change inside the bit stream as the reference edge for the channel delay, and missed that the stream starts with a one after DIN idles low. At 2.5 Gb/s the line and driver delay is longer than a bit, so the idle-to-one edge arrived after the time at which the script started looking, the delay came out one bit short, and every other bit was read wrong. The script now counts the idle-to-first-bit change as an edge. The test `late` in tests/edges.test feeds a stream led by a one that arrives 1.5 bits late and expects no error; the old script gives 64 on it.

## Time step too small at ss_hot

The link bench stopped at 491 ns at ss_hot with "timestep too small" on a node of the DAC's code buffers. The clock node, fed through 50 ohm with nothing but gate capacitance on it, rang by a microvolt from step to step under trapezoidal integration until the step collapsed. The clock input now has its 0.15 pF pad, like the other inputs, and the logic drives the code and enable pins through 1 kohm as a real output does. The same run then locked in 33 cycles at ss_hot with no bit error.

## Headroom at ss_cold (first circuit)

The s22 bench at ss_cold (code 63 from its own search, `signoff sim signoff/rasdrv.toml s22 --corner ss_cold`, schematic) gives these operating points with the servo closed in each state.

| Figure | Zero state | One state |
|---|---|---|
| follower gate (RN) | 1.587 V | 0.841 V |
| OUT | 0.820 V | 0.167 V |
| follower Vgs | 0.767 V | 0.674 V |
| follower current | 1.02 mA | 0.24 mA |
| tail node | 0.205 V | 0.134 V |
| knob gate, knob current | 0.748 V, 0.076 mA | 0.002 V, 0 mA |

In the zero state the window holds: the follower needs 0.767 V of Vgs (budget 0.78 V) and its gate sits 33 mV below the 1.62 V supply, with the knob nearly off as planned. In the one state the window fails for another reason. The replica pair's tail runs from TB, so at code 63 the replica drops 0.66 V across Rrep, more than the 0.65 V step at OUT. The knob can only pull the replica node down, so the servo rails at 0 V and the follower starves at 0.24 mA (1/gm of 175 ohm). The recorded fallback, a forward bias on the followers' p-wells, lowers Vgs by about 40 mV and cannot make up a replica node that sits too low, so it was not tried. The fix is the replica tail on its own reference current (TR), which makes the replica swing a ratio of like resistors.

## Servo input and tail voltages

The same s22 runs give the servo op-amp's inputs (OUTF, SRF) and its tail node.

| Corner | OUTF, SRF zero | tail zero | OUTF, SRF one | tail one |
|---|---|---|---|---|
| tt | 0.273, 0.273 V | 1.112 V | 0.067, 0.067 V | 0.908 V |
| ss_cold | 0.274, 0.274 V | 1.277 V | 0.056, 0.038 V | 1.060 V |
| ff_hot | 0.273, 0.273 V | 0.977 V | 0.072, 0.072 V | 0.779 V |

The inputs stay inside the 0.05 to 0.4 V common-mode range except SRF in the one state at ss_cold, where the railed servo has let the replica follower fall. The tail keeps at least 0.3 V of Vsd over the inputs in every case.

## S22 in the one state

The s22 bench reads -16 to -18 dB in the zero state and about -6 dB in the one state at tt, ss_cold and ff_hot (schematic). Two causes were found with scratch runs. The tail node follows OUT through the on switch, and the tail units' Cgd couples it into TB, which the replica's tail unit also shares: at 100 MHz the replica node moves by -0.78 of OUT, which lifts the follower's conductance 1.8 times. An ideal 100 pF on TB (diagnosis only) moved the one state from -6.0 to -8.1 dB. Second, the tail sits at 0.169 V at tt, just above its saturation voltage, and the eight units then show about 60 ohm of output resistance, which loads OUT through the 2.4 ohm switch in parallel with the follower. The first cause goes with the replica tail on TR. The second is not covered by the plan's budget for the one state, which counts the tail node's capacitance only. The row stays pending with its figure.

## Calibration ends low at tt and ff_hot

The cal bench gives 10.84 mA at tt and 10.37 mA at ff_hot against 11.4 to 12.6 mA, with the tail 6 to 8.5% below eight times the RREF current (ratio_error_pct). The sense cascode op-amp starts at its rail, because the sense path is off until CALEN rises, and its first-stage node recovers through the Miller capacitor at about 0.7 V/us, so it needs about 2 us where the wait and the six trials last 0.65 us. A hand run with reset held for 5 us at tt gave +0.34% of ratio error and 11.49 mA. The remaining 4% comes from calibrating in the zero state, since this predriver does not yet hold the one state while CALEN is high. Both are repairs of the plan as it now stands, and the im rows stay pending.
