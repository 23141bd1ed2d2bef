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

## Replica tail moved to its own reference current

The replica pair's tail unit now takes its gate from its own diode, fed by TR, a fixed set of the DAC's PMOS units (R11, R20). At ss_cold the servo no longer rails in the one state: the stability bench gives 88 degrees of servo margin there (`signoff sim signoff/rasdrv.toml stability --corner ss_cold`, schematic), where the first circuit had no crossing. The first TR diode was one sixteenth of a unit, like the master, and the cal bench's five tt seeds spread the replica swing by 8.9 mV (1.3%) in sigma, over the 2% at 3 sigma that Vrep may take. The diode is now a quarter unit, fed by 432 PMOS units (108 lines of four fingers), and the same seeds spread it by 3.6 mV (0.6%). The count was trimmed from 448 to 432 units for 597 mV at tt (`signoff sim signoff/rasdrv.toml cal --corner tt`).

## Operating points after a co-simulated transient

The first cal command bench ran the calibration transient and then its operating points in one ngspice process. d_cosim restarts its Icarus process for every analysis and cannot run the same simulation twice ("This VVP simulation has already run"), and one mismatch sample hung in an operating point for seven minutes. The operating points now run in a second deck without the logic (bench/cal_op.sp), which instantiates the driver and its load exactly as the transient does. Both decks read TR, and bench/cal.tcl fails a leg whose two readings differ by more than 0.5 mV, which would mean that the second deck drew other mismatch values. On the five tt seeds the two readings agree within the printed digits.

## Resistor drift in the models that signoff loads

The reference resistor and Rrep were first sized from single-resistor runs with the kit's ngspice library (`sky130.lib.spice`), in which a res_high_po_1p41 segment of l = 2.3 um drifts under 2% from -40 to 85 C at every resistor corner. signoff loads the kit's combined model set, in which the fixed-width devices carry no voltage coefficient on their ends and drift 3.4% (l = 1 um) to 5.9% (l = 12 um) over the same span, 4.5% for l = 2.3 um, at every resistor corner (`build/work/res`, runs of each device at 8 mV and 0.15 V). No fixed-width segment reaches the plan's 2%. The segment was kept, because Rrep uses it too and the replica swing is their ratio. The reference current, and with it the calibrated tail, moves about 4.5% between -40 and 85 C, and the load sees half of that. The drift bench measures the result.

## Predriver symmetry and supply current

The predriver's reference gate now sees the same network as the DIN gate, driven from a decoupled VDD/2, the hold device has a matched dummy on the reference side, and the bias mirrors are long-channel. A first cut of this change with 64 ohm second-stage loads drew 32.7 mA at tt, and the link bench then read 48.02 mA against the specification's 48 mA. The loads are now 80 ohm (three legs of res_high_po_5p73), which brings the block to 28.0 mA and the link to 43.3 mA at tt, at the cost of edge speed. The block bench gives these figures (hand runs in `build/work/pre2` with signoff's corner headers):

| Corner | worst edge | DCD | idd | GP, GN low |
|---|---|---|---|---|
| tt | 101 ps | 22 ps | 28.0 mA | 0.26, 0.28 V |
| ss_cold | 138 ps | 44 ps | 23.3 mA | 0.20, 0.21 V |
| ss_hot | 129 ps | 36 ps | 21.9 mA | 0.23, 0.29 V |
| ff_hot | 102 ps | 29 ps | 32.2 mA | 0.41, 0.41 V |

The slow edge is GN rising, and the plan's 60 ps at ss_hot and its 20 mA are not met together: a 60 ps RC edge into the 0.6 pF of switch and replica gates needs about 62 ohm, which alone draws about 24 mA at the 0.3 V clip. The single-ended first stage still moves its common source with DIN, which is the remaining cause of the duty-cycle distortion. At the load the link bench reads 10.6 ps of DCD at tt, and the rise and fall rows keep their margin (102 and 108 ps at tt).

## Sense cascode settling and the calibration wait

The reference op-amp must stay under 1 mV of offset at 3 sigma, because the replica swing is not calibrated. The shared op-amp therefore has an input pair of 1600 um2 a side (0.22 to 0.24 mV sigma over 30 seeds at tt and 20 at ss_cold, op-amp block bench), a clamp that keeps its second stage biased while the output is at a rail, and a slew booster. The pair's capacitance slows the sense cascode amplifier, which sits at its rail while CALEN is low: it needs 290 to 610 ns after CALEN rises to bring SDRN within 10 mV of TAILF, against the 160 ns of the first circuit's wait. Its Miller capacitor is a subcircuit parameter, 56 um square on that instance, the least that keeps 55 degrees in its loop. The logic now waits 32 cycles (640 ns) before the first trial, and lock comes after 57 of the 64 cycles. The cal bench reads -0.1 mV of SDRN against TAILF at the first decision and 0.08% of ratio error at tt (`signoff sim signoff/rasdrv.toml cal --corner tt`, schematic), where the first circuit read 540 mV and -6%.

## Code found depended on DIN before reset

With reset released 100 ns into the run, the cal bench found code 30 with DIN low and 27 with DIN high at tt, against the 1 LSB that the predriver's hold should give. The operating points of both cases are identical (GP, GN and the tail node to 0.1 mV), so the hold works. The difference came from the servo, which needs several microseconds: at the first decision TAILF read 0.177 V in one case and 0.234 V in the other, because the servo had settled for the state that DIN set before reset, and a tail unit carries about 1% more per 10 mV of drain voltage near its knee. In a part the reset follows power-up, and CALEN holds the one state for the whole reset, so the servo settles there. The cal bench now holds reset for 10 us (the start-up bench then settled in at most 7.4 us), and both cases find the same code at tt and ss_cold. The reset time that the datasheet requires was later raised to 20 us, when the start-up bench was run with CALEN high (below).

## Follower imbalance between data states

At the data-averaged KNOB the main follower carries 0.91 mA in the zero state and 1.26 mA in the one state at tt (cal bench), within the plan's 0.4 mA but not zero, although the replica swing (594 mV) equals 50 ohm times the tail current (11.84 mA). Both followers are L = 0.15 um and step their drain voltage by 0.57 V between states. The replica follower runs at a fixed current, so its Vgs falls by 27 mV in the one state, while the servo balances only the mean. The load step is therefore 11.52 mA, 0.3 mA below the tail. Raising TR to 452 units (621 mV of replica swing) balances the followers to 0.98 and 1.16 mA and gives 11.85 mA, but takes Vrep outside 0.6 V within 2%, so the plan's figure was kept (432 units).

## S22 in the one state: three attempts

The s22 bench now holds KNOB at the data-averaged balance and runs AC in each state, at its code and 6 LSB either side. With the replica tail on TR it reads -12.7 to -13.6 dB in the zero state at tt, ss_cold and ff_hot, -9.8 dB at ss_hot, and -5.7 to -7.5 dB in the one state (`signoff sim signoff/rasdrv.toml s22 --corner X`, schematic), against -12 dB. Scratch runs of the s22 deck at tt (code search and the calibrated code only, `build/work/s22diag`) found the cause and tried three changes.

| Attempt | Change | One state at 1 GHz | What it showed |
|---|---|---|---|
| 1 | replica tail moved from TB to TR (built) | -6.8 dB (from -6.7) | the replica node no longer follows OUT through TB, but the port is 20 to 26 ohm from 10 to 400 MHz |
| 2 | tail units 480 or 960 um wide (master and diode scaled), 10 to 20 pF MIM on TB | -6.4 and -4.5 dB; -5.8 dB with an ideal 1 nF on TB | with TB held ideally the port is 29 ohm (240 um units) or 36 ohm (960 um units) flat to 100 MHz, then capacitive |
| 3 | 200 to 400 ohm in series with the follower gate, for more inductive rise | -6.9 to -8.7 dB, zero state -9.4 to -11.4 dB | the reactance of the one state is cancelled up to 660 MHz, but its resistance stays at 24.5 ohm |

In the one state the port is the follower's 1/gm in parallel with the tail seen through the on switch. The tail sits at 0.175 to 0.19 V of drain voltage, just above its saturation voltage, where the kit's nfet_01v8 gives 60 to 150 ohm for 12 mA at any practical size (DC sweeps of eight units at 0.165 to 0.205 V, tt and ss, `build/work/s22diag/tail3.tcl`), and its gate-drain capacitance near the knee (0.6 to 1.5 pF for the eight units) couples OUT into TB, whose own impedance is that of the master diode. Together they put about 45 ohm in parallel with 50 to 55 ohm of follower. A higher tail drain voltage would need VTT above 0.82 V, which the zero state's follower headroom at ss_cold does not allow (R1), and a cascode has no room in 0.2 V. The row stays in signoff/pending with its best figure.

## Replica swing spread by the knob

With 432 TR units the replica swing read 594 mV at tt and 566 mV at ff_hot in the first whole run of these repairs. The knob, 0.15 um long, sank 1.87 mA in the zero state and 1.66 mA in the one state at ff_hot (s22 bench), because its drain (RN) steps by the replica swing. The difference flows through Rrep in the one state only and takes about 67 mV off the swing, and the load step follows half of it. The knob is now 0.6 um long at the same W/L. The swing then reads 619 to 621 mV at ss_hot and ff_hot with 432 units, and the count was trimmed to 420 units, which gives 594 to 608 mV at the four corners (cal bench, schematic).

## Load current centred

With a one-to-one sense mirror the calibrated load step read 11.48 to 11.67 mA at the four corners, 3 to 4% below 12 mA, although the tail was within 0.4% of eight times the RREF current. The far-end termination sees the output step across 51.3 ohm (the 1.3 ohm of bond wire and line sections in series with its 50 ohm), which costs 2.5%, and the followers' imbalance between the data states costs about 1% more. An RREF leg at 0.971 of the sense leg gave 11.60 to 11.82 mA, a mean 2.4% below 12 mA over the corners, which left a part calibrated at -40 C at 11.398 mA at 85 C.

The load sees only about half of a change of the tail current, because its step is about the mean of the tail's step and the replica swing, which TR fixes, and the trials see part of the tail's knee. An RREF leg at 0.948 raised the mean by only 0.9% (11.69 to 11.95 mA). The leg is now 0.911 of the sense leg (875 um against 960 um), and the cal bench reads 12.091, 11.896, 11.824 and 12.048 mA at tt, ss_cold, ss_hot and ff_hot, a mean of 11.965 mA, 0.3% below 12 mA (`signoff sim signoff/rasdrv.toml cal --corner X --samples 0`, extracted core). The codes are 44, 49, 57 and 39. The cal bench's ratio_error_pct compares the tail with eight times the sense current that this ratio implies.

## Drift after calibration: three attempts

The drift bench calibrates at one temperature and measures at another with the same code.

| Attempt | Change | Lowest im_ma over the legs |
|---|---|---|
| 1 | reference and Rrep from res_high_po_1p41 l = 2.3 um, chosen for under 2% drift in the kit's ngspice library | 11.16 mA at ff_hot, 11.29 mA at ss_cold |
| 2 | knob 0.6 um long (the replica swing no longer falls at ff_hot) | 11.45 mA at ff_hot, 11.29 mA at ss_cold |
| 3 | RREF leg of the sense mirror at 0.971 (load current centred) | 11.398 mA at ss_cold (calibrated at -40 C, measured at 85 C) |

In the models that signoff loads every fixed-width segment drifts 3.4 to 5.9% from -40 to 85 C with the same sign, so no mix of lengths cancels it, and only res_high_po may be used. The reference current falls by about 4.5% between the two ends, and the load by about half of that. Once the load current was centred on 12 mA (above), the drift bench gives 11.637 to 12.081 mA at ss_cold and 11.791 to 12.476 mA at ff_hot (`signoff sim signoff/rasdrv.toml drift --corner X --samples 0`), so the drift_low and drift_high rows are met with the drift unchanged.

## Start-up in the reset state

The start-up bench held CALEN low, while the logic holds it high in reset. With CALEN high (one state held) the servo settles 12.8 us after the supply ramp at ss_cold (`signoff sim signoff/rasdrv.toml startup --corner ss_cold`), against 14.1 us before, because the follower's bias no longer changes state. The new op-amp's servo crosses unity at 52 kHz at ss_cold, where the first circuit's crossed at 73 kHz, so start-up is slower than the first circuit's 6.6 us but inside the specification's 20 us.

## Headroom at every corner

The s22 bench of the whole signoff run on 2026-12-22 (`make test`, schematic) gives these operating points at the code of its own search, with KNOB held at the data-averaged balance. Vgs is the main follower's, the switch drop is OUT less the tail node in the one state.

| Corner | code | follower gate, zero and one | Vgs, zero and one | OUT, zero and one | tail node, one | switch drop | follower current, zero and one | 1/gm, zero and one | knob current, zero and one |
|---|---|---|---|---|---|---|---|---|---|
| tt | 38 | 1.470, 0.863 V | 0.664, 0.668 V | 0.806, 0.195 V | 0.161 V | 34 mV | 0.84, 1.33 mA | 71, 47 ohm | 0.92, 0.90 mA |
| ss_cold | 45 | 1.554, 0.960 V | 0.749, 0.758 V | 0.805, 0.202 V | 0.166 V | 36 mV | 0.74, 1.34 mA | 69, 42 ohm | 0.17, 0.16 mA |
| ss_hot | 63 | 1.472, 0.868 V | 0.664, 0.673 V | 0.807, 0.195 V | 0.145 V | 50 mV | 0.74, 1.18 mA | 85, 57 ohm | 0.36, 0.35 mA |
| ff_hot | 26 | 1.391, 0.789 V | 0.585, 0.585 V | 0.806, 0.204 V | 0.169 V | 35 mV | 0.96, 1.40 mA | 68, 47 ohm | 1.85, 1.81 mA |

At ss_cold the follower gate sits 66 mV below the 1.62 V supply in the zero state, and Vgs is 0.75 V against the 0.78 V budget, so the window holds. The tail and switch take 0.20 V in the one state at every corner, as budgeted. The follower's 1/gm leaves the plan's 40 to 50 ohm in the zero state (68 to 85 ohm), because the followers' imbalance between states moves about 0.5 mA from the zero state to the one state.

## Code from the search against the logic's code

The s22 and stability benches used to find their code by a search of operating points, which ended 3 to 14 codes above the code that the logic finds in the cal bench's transient (38 against 35 at tt, 63 against 49 at ss_hot). Scratch runs in `build/work/r25` (signoff's corner headers, the extracted core, RREF leg at 0.971) compared the transient's decisions with operating points at the same trial codes.

| Code | tt, operating point | tt, transient at the decision | ss_hot, operating point | ss_hot, transient at the decision |
|---|---|---|---|---|
| 32 | -27.5 mV | -27.1 mV | -117.7 mV | -117.3 mV |
| 48 | 27.2 mV | 90.9 mV | -50.2 mV | -4.8 mV |
| 36 or 56 | -9.8 mV (36) | -0.8 mV (36) | -29.1 mV (56) | 49.1 mV (56) |

The figures are RREF less VREF. In an operating point the servo has settled in the one state, so each code step moves OUT and the tail node down by the whole current step times the line's 50 ohm. The tail and sense units sit in their knee (0.11 to 0.17 V at tt), so the sense current then rises by only a quarter to a half of an LSB per code, and the search's LSB at RREF is 2.3 to 4.6 mV instead of 9.5 mV. The search therefore climbs codes, and at ss_hot it reaches code 63. An 80 ns trial is far too short for the servo, and in it OUT moves with the follower in parallel with the line, about half as far. Under data the servo balances the average of the two states, which is nearer the trial's case, and the logic's code gives a load current within 1.2% of the mean at every corner (cal bench). The search was the wrong one. The s22 and stability benches now run the cal bench's calibration transient first and judge its code.

The same runs show a smaller fault of the transient itself. With KNOB held at its reset value and the code stepped as the logic steps it, the tail node and OUT step at once, but TAILF (50 kohm with 2 pF, 100 ns) and the sense drain that the cascode amplifier holds at TAILF follow late. At the decision, 60 ns into the trial, RREF is off the value it settles to by 38 mV (4 LSB) after the step from 32 to 48, 7 mV after a 4-code step, 3.5 mV after a 2-code step and 2 mV after the last 1-code step (tt). The plan allows a quarter LSB (2.4 mV). A scratch core with TAILF at 10 ns did not help, because the sense cascode loop (585 to 890 kHz unity gain) then lags by as much. The early decisions keep their margin, and the error of the last ones biases the code by up to about one LSB low at every corner, which the centring of the load current below absorbs. A loop that settles in 60 ns needs a sense-drain amplifier of about 10 MHz, which the shared op-amp cannot give because of its mirror pole. The tail node's dynamics change with the saturated switch and the rail loop of the output-stage work, so the fix belongs there, and the item stands in signoff/pending as trial_settling. The comparator decided within its offset: at tt it took code 36 as high with its filtered inputs 0.2 mV apart.

## Link bench read a moving servo

The link bench released reset 100 ns into its run and started the data at 1.4 us, while the servo settles in up to 13 us, and its load_step_ma read 10.95 to 11.24 mA against im_ma of 11.60 to 11.82 mA. The bench now starts, as the cal bench does, from the operating point of the reset state (CALEN high and code 32 at the pins from time zero), and KNOB reads the same at time zero and at the first trial at every corner. The servo then moves by -1.5 to 1.9 mV over the PRBS7 period (knob_drift_mv).

With the servo settled, load_step_ma still read 11.17 mA at tt against 11.82 mA, so the servo was not the cause. The figure was the difference of the most common levels of the far-end waveform, and through a line with 1 dB of skin-effect loss at 1 GHz a step is still about 4% short one bit after an edge. bench/edges.tcl now reads the load step between the levels at the centre of the last bit of PRBS7's longest run of ones (7 bits) and of zeros (6 bits), where the line leaves about 1.7%, and a test checks it on a stream whose level creeps toward its target over each run. On the same tt waveform the new figure is 11.571 mA.

At the centred load current the link bench gives load_step_ma 1.70%, 0.98%, 0.25% and 2.71% below im_ma at tt, ss_cold, ss_hot and ff_hot. At ff_hot the reset state leaves KNOB at the one state's balance, 25 mV from the data-averaged balance, because the followers carry 0.82 and 1.59 mA in the two states there. An operating point at code 39 gives 12.048 mA of load step at the data-averaged KNOB and 11.970 mA at the reset state's KNOB, so 0.65% of the 2.71% is the servo's offset, which it removes only after several microseconds of data. The rest is the line. The maximum time step stays at 10 ps, because scratch runs of the tt deck with 20 and 50 ps moved the worst fall by 2.0 and 4.4 ps, and the run takes 7 to 8 minutes at one corner. The miss stands in signoff/pending as load_step until the followers are balanced.

## Crossings

Each block's bench ran once outside CI at the crossings that the specification's ranges allow: ss at -40 C and 1.62 V with R and C high (ss_cold), ff at 85 C and 1.62 V with R and C low, ss with R and C low at 85 C and 1.62 V, and ff with R and C high at -40 C and 1.98 V. The predriver, DAC and op-amp ran their block benches (hand decks with signoff's corner headers, `build/work/pre2`, `build/work/dac`, `build/work/opamp`). The output pair and the replica have no block bench, so the cal and s22 benches ran at the same crossings (`signoff sim build/work/top/cross.toml BENCH --corner X`, a scratch configuration that adds the three corners to signoff/rasdrv.toml).

| Crossing | predriver worst edge, DCD, lows | DAC code for 12 mA | op-amp phase margin, recovery | cal: code, im_ma, vrep_mv | s22 |
|---|---|---|---|---|---|
| ff, 85 C, 1.62 V, R/C low | 115 ps, 29 ps, 0.33 V | 35.7 | 77 deg, 553 ns | 35, 11.84 mA, 599 mV | -4.9 dB |
| ss, 85 C, 1.62 V, R/C low | 134 ps, 38 ps, 0.33 V | 33.9 | 76 deg, 555 ns | 35, 11.89 mA, 599 mV | -4.8 dB |
| ff, -40 C, 1.98 V, R/C high | 97 ps, 7 ps, 0.20 V | 43.0 | 86 deg, 610 ns | 43, 11.79 mA, 610 mV | -6.7 dB |

Every block works at the crossings. The recovery of the sense cascode amplifier (610 ns at the ff cold crossing) stays inside the 640 ns wait. The only miss is S22, as at the locked corners, and the worst S22 of this work (-4.8 dB, ss transistors with low resistors) is the figure the s22 row carries in signoff/pending. No new row was needed.

## Drawn core

The core (output pair, replica, followers, sinks, knob, sense unit and cascode, dividers, filters and their capacitors) is drawn by layout/core.tcl from the kit's Magic generators. The ten tail units sit in one row between two dummy units, with the sense and replica units at its centre and the TR diode beside the replica unit. The main switches are four pieces of eight fingers each side, with the replica switch fingers between them. Each follower has its own deep n-well, with its p-well tied to its source through the device's guard ring. Every net reaches a metal3 trunk at the left through metal2 tracks over its row, and the MIM capacitors sit left of the trunks. `signoff run signoff/core.toml` gives zero DRC errors and an LVS match.

Three slips of the script were found by Magic's DRC and by the first extraction. A via on a generator's 0.23 um source or drain stripe had no metal1 surround (4796 errors), so metal1 is now widened around every via. The tracks ended at the last device of the row, short of the deep n-well's tap, which was then left without its VDD via. The scratch cell that the script reads each generated device back from kept the earlier devices, so the second device type was read with the first one's shapes, and each device type now has its own scratch cell.

The extraction (capacitance only) adds this wiring capacitance, against the estimates that the schematic carried before the core was drawn (`signoff extract signoff/core.toml core`, total to all other nets).

| Net | Extracted | Schematic estimate |
|---|---|---|
| OUT | 292 fF | 140 fF (wire and deep n-well junction) |
| RN (replica node) | 147 fF | 30 fF |
| TAIL | 571 fF | 80 fF |
| TB | 214 fF | 150 fF |
| TAILF | 153 fF | none |
| GP, GN | 95, 91 fF | 40 fF each |
| RTAIL, SR | 102, 67 fF | none, 20 fF |

The TAIL tracks run over the whole tail row between the VSS tracks, which gives most of their capacitance. The edge of the core alone (core bench) moves from 104 ps on the schematic to 119 ps extracted at tt, and from 101 to 110 ps at ss_hot (`signoff sim signoff/core.toml core --corner X`), against 180 ps.

## Extracted runs three times slower

Magic extracts every finger as its own transistor, so the drawn core has 220 transistors where its schematic has 27. The core bench took 26 s extracted and 4 s on the schematic at tt, and the link bench at tt took 15 minutes, against 9 minutes before, which would take the whole signoff run past 30 minutes. scripts/merge_fingers.tcl merges the fingers that share drain, gate, source, body and length into one device with their summed width, areas and perimeters (220 fingers into 15 devices), and keeps every resistor, MIM capacitor and parasitic capacitor. The driver's configuration simulates that netlist (`extracted` of the core cell in signoff/rasdrv.toml), and signoff/core.toml simulates Magic's own. Because the extraction has no resistance, parallel fingers stay exactly parallel, and the core bench gives 118.36 ps from the merged netlist, in 8.5 s, and 118.64 ps from Magic's at tt.

## Finger currents of an extracted core

The cal bench sums the tail and follower currents with ngspice's device probes, which an extracted netlist renames. bench/cal.tcl now finds the fingers in the netlist by their nets and writes the sums into its copy of bench/cal_op.sp. The first version took each finger with its drain and source drawn the other way round as negative, and the ratio read -100% at ff_hot, because ngspice gives such a finger a positive id as well. Each finger now counts by the size of its current. signoff does not map a probe of a net two levels inside the drawn cell (v(xdut.xcore.xrep.rn)), so the link and s22 decks probe the extracted names (xrep_rn, xout_tail). A run of those two decks with `--schematic` needs the schematic names.

## Driver figures with the extracted core

The CI run of 2026-12-22 (`.ci/run`, extracted core with the other blocks as schematics) moves the driver's figures against the last schematic run as follows. Rise goes from 101 to 106 ps to 106 to 110 ps, and fall from 102 to 113 ps to 110 to 123 ps, both inside 180 ps. The one state's S22 goes from -5.2 to -6.6 dB to -4.8 to -5.7 dB, so the s22 and s22_offcode rows stay open with the extracted figures. The replica node now rises in 57 to 83 ps and falls in 106 to 213 ps (20-80%, link bench), where the schematic gave about 40 ps each way at tt and the plan budgets 90 ps. Its wiring (147 fF) is five times the schematic's estimate, and the feed-forward capacitors were sized for the estimate. The output edges keep their margin because half of each step comes straight from the current step. im, lock, phase margins, start-up and drift are within 0.1 mA, 0 cycles, 1 degree and 0.1 us of the schematic figures.

## Saturated switch on a regulated rail

The output switches are now 960/0.18 um each side over eight 480/0.5 um tail units, and the tail node is held at 0.10 V by the rail loop, so the on switch runs saturated and acts as the tail's cascode. VTT is 0.93 V in every testbench. The rail op-amp (the fourth opamp instance, ccw=150) compares TAILF with VRAIL, two of eighteen equal segments of the reference divider, and drives the gate PG of a 500 um PMOS that feeds VPR, the rail of the predriver's last stage. The followers' p-wells sit 0.45 to 0.58 V above their sources (16 DAC units into 36 kohm, 2 units into 290 kohm for the replica follower, after 12 and then 18 units, see the start-up section below), the sinks take NF, a bias that rises with temperature, and the replica swing is 0.64 V, where the followers carry about the same current in both states.

The port impedance at the package node, as the s22 testbench writes it (zero and one state, KNOB at the data-averaged balance, extracted core). Before is the drawn core at VTT = 0.82 V with the switch in triode (`signoff sim signoff/rasdrv.toml s22`, run of 2026-12-23 02:08), after is this design (`signoff sim signoff/rasdrv.toml s22 --corner X`, runs in build/work/u_s22_X, made before the master diode's drain copy of the drift note below moved the codes by up to 8).

| Corner, state | 10 MHz | 63 MHz | 398 MHz | 1 GHz | worst \|S22\| |
|---|---|---|---|---|---|
| tt zero, before | 64.9-0.3j | 64.8+0.6j | 69.7+1.6j | 75.9-14.6j | -11.0 dB |
| tt one, before | 23.7-4.0j | 18.5-1.8j | 17.9-0.4j | 15.4+0.1j | -4.6 dB |
| tt zero, after | 44.5-3.1j | 41.7+0.4j | 48.0+4.8j | 54.0-6.3j | -20.8 dB |
| tt one, after | 40.8-3.2j | 37.9-0.6j | 41.4-0.8j | 37.5-9.9j | -14.8 dB |
| ss_hot zero, before | 72.4-0.2j | 72.4+0.7j | 79.5+0.0j | 81.6-24.9j | -9.6 dB |
| ss_hot one, before | 24.1-3.7j | 19.5-1.6j | 19.0-0.7j | 16.0-0.4j | -5.2 dB |
| ss_hot zero, after | 52.4-3.3j | 48.3+0.3j | 57.1+3.6j | 60.3-14.1j | -16.1 dB |
| ss_hot one, after | 44.7-3.6j | 40.6-1.2j | 43.6-3.8j | 35.0-12.4j | -12.9 dB |

The headroom in the same runs, at the code that the logic found there (25 at ss_cold, 40 at ss_hot):

| Item | ss_cold zero | ss_cold one | ss_hot zero | ss_hot one |
|---|---|---|---|---|
| OUT | 0.938 V | 0.321 V | 0.935 V | 0.312 V |
| tail node | 0.100 V | 0.100 V | 0.100 V | 0.100 V |
| on switch, Vds and Vdsat | 0.363, 0.089 V (dummy) | 0.220, 0.091 V | 0.334, 0.137 V (dummy) | 0.210, 0.141 V |
| VPR | 0.976 V | 0.984 V | 0.932 V | 0.941 V |
| follower Vgs | 0.670 V | 0.641 V | 0.605 V | 0.579 V |
| follower gate below VDD | 12.6 mV | | 80.0 mV | |
| follower current and 1/gm | 1.17 mA, 49.0 ohm | 1.06 mA, 52.4 ohm | 1.23 mA, 57.1 ohm | 1.16 mA, 60.3 ohm |
| p-well above the source | 0.427 V | 0.435 V | 0.402 V | 0.406 V |
| knob current | 32 uA | 29 uA | 193 uA | 186 uA |

At 6 LSB above the code the on switch keeps 43 mV above its saturation voltage at ss_hot (0.188 against 0.145 V) and 59 mV at ff_hot. At ss_hot the follower's source junction conducts 0.82 to 0.90 uA at 0.40 V of p-well bias, and a kit vertical NPN with the source's area (sky130_fd_pr__npn_05v5, 38 units, driven by copies of the p-well and source voltages) carries 1.2 to 1.3 nA into VDD, which the s22 testbench prints as npn_zero_ua and npn_one_ua.

## Follower gate at ss_cold

With eleven p-well units (0.39 V of bias at ss_cold) the first whole runs found the knob at 0 V at ss_cold, which left the servo no control of the zero state there (cal bench, knob_v 1.2e-5 V). The follower carried 1.18 mA in the zero state and its gate needed the whole supply. Twelve units give 0.43 V of bias at ss_cold, and the knob then carries 32 uA with the gate 12.6 mV below VDD. A higher bias was not taken because the source junction conducts 0.8 to 1.6 uA at 85 C already (ss_hot, ff_hot). The start-up row later needed more, and the bias now comes from 18 units (see the start-up section below).

## Calibration with the rail loop

The first whole runs with the rail loop locked to codes 8 at ff_hot and 44 at ss_hot, which left the tail 7% low and 3% high against eight times the RREF current (cal bench). A scratch copy of the cal deck that printed RREF at each decision showed RREF 55 mV above its static value at the same code at ff_hot. Each code step moves the tail node by the switch's change of Vgs, and the rail loop (190 to 440 kHz) restores it only after about a microsecond. The sense cascode held SDRN at TAILF, so the sense unit saw the same excursion, and with both units in their knee (0.3 to 0.55% per mV) each trial judged the current at a drain voltage the tail never has once the rail has settled. A 10 ns TAILF filter and a sense cascode that is an eighth of the output switch did not move the codes. The sense cascode amplifier now compares SDRN with VRAIL, the rail loop's own target, so the sense unit runs at the tail's settled drain voltage in every trial. The tail then read 11.76, 11.76, 12.08 and 11.93 mA against 12.00, 11.88, 12.12 and 11.88 mA at tt, ss_cold, ss_hot and ff_hot (cal bench), and with the master's drain matched (below) 11.97, 11.90, 11.93 and 11.85 mA at codes 25, 33, 39 and 15. Both other changes were kept, because a TAILF that follows a code step within a trial serves the rail loop as well, and the matched cascode makes SDRN move with the tail node at each step.

## S22 at 6 LSB above the code: three attempts

With the saturated switch the s22 row is met at every corner, and s22_offcode misses at ss_hot and ff_hot in the one state at 6 LSB above the code, where the switch's conductance and capacitance (about 4 + 9j mS at 1 GHz against 0.2 + 3j mS when off, output-stage study in build/work/core14) sit in parallel with a follower that carries more current than at the code. All figures are worst \|S22\| from the s22 testbench at tt, ss_cold, ss_hot and ff_hot, extracted core.

| Attempt | Change | s22 | s22_offcode |
|---|---|---|---|
| 1 | plan sizing, 300 ohm in series with the follower gate, 0.3 pF feed-forward | -14.2, -14.2, -11.9, -15.0 dB | -12.5, -13.0, -10.2, -13.1 dB |
| 2 | 450 ohm gate resistor, 0.2 pF feed-forward | -14.9, -14.6, -12.3, -15.5 dB | -13.3, -12.7, -10.6, -13.3 dB |
| after the calibration fix above | sense cascode on VRAIL, codes 19, 25, 40, 15 | -14.9, -14.6, -12.9, -13.2 dB | -13.3, -13.3, -11.8, -10.9 dB |
| 3 | replica swing raised by 3.6% (456 TR units) | -14.6, -14.0, -12.6, -13.6 dB | -13.1, -11.3, -11.4, -11.3 dB |
| final | 440 TR units, 50 um predriver pull-downs, master drain matched, codes 25, 33, 39, 15 | -14.5, -14.6, -13.1, -13.5 dB | -12.7, -13.5, -12.1, -11.0 dB |

Attempt 3 moved the miss from ff_hot to ss_cold and was reverted. The gate resistor raises the follower's inductive rise above the plan's 4 nH in the zero state (4.3 to 5.2 nH at 100 MHz in a review run), which the zero state pays for with 2.5 to 5.6 dB near 1 GHz while the one state gains 1.2 to 2.4 dB, and it slows the far-end rise by 5 to 18 ps. The s22_offcode row stands in signoff/pending with its best figure, -11.0 dB at ff_hot (final runs in build/work/y_s22_X), where the follower carries the most current in the one state.

## Predriver on the regulated rail

A resistor-loaded NMOS pair against a VDD/2 reference cannot take its output below about 0.75 V at ff_hot, because its reference device must be off when DIN is high, and the last stage's pull-downs then stay on. The first stage is therefore a CMOS chain (a NOR with CALEN and a matched pass gate, two inverters, and 100/300 um output inverters that drive S1P and S1N rail to rail). The last stage is resistor-loaded (five 37 ohm legs a side to VPR) and steers its current over a shared 7.5 ohm tail, and 1.07 pF speed-up capacitors from S1P and S1N carry most of the switch gates' charge. This departs from the plan's two resistor-loaded current-steering stages, and the departure stands in signoff/pending.

A review of the first version found that both output switches were off at every GP/GN crossing (gates crossing at 0.58 to 0.68 V, while a switch needs about 0.85 V to carry the tail), which gave 80 to 87 ps of duty-cycle distortion at the load. The shared tail lifted the crossing to 0.66 V and took the link bench's dcd_ps to 47 to 83 ps, and halving the pull-downs to 50 um lifted it to 0.67 to 0.73 V and took dcd_ps to 11.3 ps at tt and 32.6 ps at ss_cold (link bench). The off switch then sits 0.31 to 0.41 V below its threshold (predriver block bench), and the predriver draws 13.2 to 17.4 mA.

The same review found that VPR follows VDD with a gain of 2.5 to 3.3 near 1 MHz, because the rail op-amp's Miller capacitor holds PG to ground there. A 10 pF MIM from PG to VDD brings the gain at 10 MHz from 2.8 to 0.7 to 0.8, and leaves 2.5 to 3.0 at 1 MHz (vpr_supply_gain_1mhz of the block bench). Moving the op-amp's compensation was not tried within this work, and the item stands in signoff/pending.

## Core bench stand-ins

The core bench drives S1P and S1N from bench sources. With the levels first given to them (VDD to VDD - 1.2 V, 40 ps ahead of GP), the feed-forward carried two thirds of its charge and the far-end fall read 289 to 314 ps. The CMOS first stage swings rail to rail and crosses with GP, so the sources now swing 0 to VDD at GP's time, and the core bench reads 133.5 to 168.9 ps.

## Drift with the tail in its knee

With the tail node at 0.10 V the drift bench first read 11.39 and 12.78 mA at ss_cold and 11.21 mA at ff_hot after a move between -40 and 85 C, against 11.4 to 12.6 mA. The master diode sat at a drain voltage of about 0.5 V while the tail units sat in their knee, so the tail-to-master ratio moved by 5.9% over temperature (review run of single devices). The master and the dump diode now have their drains under a copy of the output switch on VPR (6.9/0.18 um at the switch's density), which puts the master's drain within about 11 mV of the tail node. The ratio then moves by about 2%, the drift bench reads 11.75 to 12.23 mA at ss_cold and 11.67 to 12.09 mA at ff_hot, and the master's width went from 21 to 28 um so that the codes (25, 33, 39 and 15) sit inside the range with margin.

## Start-up at ss_cold after the master drain copy

The CI run of 13582b2 failed its start-up row at ss_cold: KNOB still moved by 15 mV over the last 10 us of the 40 us run, and its last exit from its band was at 37.8 us. Before the master diode's drain copy the same bench settled in 13.5 us there. A scratch copy of the start-up deck that wrote KNOB, OUTF and SRF (build/work/st28) showed the cause. After 20 us KNOB fell by 1.55 mV/us at a steady 0.18 mV of servo input while OUT stayed within 30 uV, because the knob was cut off (0.3 uA at 0.49 V, a DC sweep of the knob and its 150 ohm at ss_cold, build/work/knobiv). The servo needed a negative knob current.

The reset state holds the one state at code 32. With the servo in control the follower then carries its sink current, so the knob's current in that state is its zero-state current less (Vrep - 50 ohm x Itail) / Rrep. At ss_cold the zero state's gate sits 10 to 30 mV below VDD by design, which leaves the knob 30 to 80 uA, and the replica swing (0.645 V) lies 50 mV above 50 ohm times the 11.9 mA of code 32, which takes about 135 uA away. More p-well bias lowers the followers' Vgs and gives the knob that current back. Scratch runs of the start-up deck at ss_cold with the 28 um master gave:

| Change | KNOB at the end | Settling |
|---|---|---|
| 12 p-well units | 0.48 V, still falling | not settled |
| 12 units, 432 TR units (Vrep 11.6 mV lower) | 0.64 V, still moving | not settled |
| 15 units | 0.71 V, still moving | not settled |
| 18 units | 0.76 V | 15.1 us |
| 16 units, replica from two unit fingers | | 14.1 us |
| 21 units | 0.81 V | 12.9 us |

The master went back to 28 um and the p-wells first took 18 units (2.25 for the replica follower, commit 605d61f). At the data balance the servo's crossover at ss_cold rose from 23 to 33 kHz (CI run of 13582b2) to 73 to 80 kHz, with 70 degrees of margin (stability bench, build/work/a_stability_ss_cold), and the start-up bench at ss_cold read 15.1 us. A review of that bias (design review, R51 to R55) found two faults. The 18 PMOS units kept only 86 mV of Vsd in the zero state at ss_cold and lost 9% of their current there, so the bias read 0.59 V in the zero state and 0.65 V in the one state, and the replica's source was one 18 um finger against eighteen 8 um fingers, which put the main p-well 21 to 42 mV above the replica's. Through the body effect the main follower then carried 27% more than the replica's density at ss_cold, and s22 at 6 LSB above the code read -11.8 dB there.

The bias now comes from 16 units, and the replica's from two of the same unit fingers. At ss_cold the followers carry 1.012 mA in the zero state and 0.990 mA in the one state (cal bench, build/work/u_cal_ss_cold), the start-up bench settles in 14.1 us (build/work/u_startup_ss_cold), the servo keeps 67.5 degrees there, and the s22 bench reads -14.4 dB at tt and -13.6 dB at ff_hot at the code, with -12.6 and -11.2 dB at 6 LSB above it (`signoff sim signoff/rasdrv.toml BENCH --corner X`, extracted core). At 85 C the source junction clamps the bias near 0.45 V. The ff_hot off-code row stays in signoff/pending.

Two other widths of the master were tried first. With 24 um (copy switches 5.9 um) code 32 gives the tail about 12.9 mA at ss_cold, and the start-up bench settles in 13.6 us with 12 units (build/work/z3_start). The codes then move down by five to eight, and the CI run of 4b0c3fa missed s22 at ff_hot (-11.78 dB against -13.47 dB), where code 7 landed the tail at 12.07 mA instead of 11.85 mA. The one state's port at ff_hot is nearly real (about 30 ohm from 10 MHz to 1 GHz), the parallel of the follower's 1/gm and the on switch's output resistance 72 mV above its saturation voltage, so a few percent more tail current costs well over a dB there.

## Output-stage model

The Verilog-A model (model/rasdrv_out.va, compiled by OpenVAF through `make model`) describes the output stage from DIN to OUT. DIN is sliced at half the supply. The switch chain is one pole (tau_switch), and the replica node a second pole behind it (tau_replica). The on switch sinks itail, and the follower drives OUT from its level vzero - gain x vrep x (replica) through rout, with cout at OUT. The model has no delay, because OpenVAF's absdelay gives wrong results.

The model testbench (`tclsh bench/cal.tcl model`) calibrates as the cal testbench does, holds KNOB at the data-averaged balance and takes the parameters from the transistor blocks at the code found: itail from the dummy's current in the zero state, vrep from the replica node's step, rout and cout from the pad admittance at 20 and 300 MHz with the load's current taken off, the follower's open-circuit gain at 20 MHz from a current driven into the replica node, and the two poles from the 20-80% times of GP and of the replica node. It then runs the transistors and the model on the same PRBS7 stream (20 settling bits and one period) and compares the load step read by bench/edges.tcl at the ends of the longest runs.

The first version took the follower's gain as one, and its load step read 12.32 mA against the transistors' 11.22 mA at tt, 9.8% high (model testbench at tt, build/work/m_model_tt, with the parameters fitted by hand from its block runs). The followers' p-wells are held by their 40 kohm resistors and their junction capacitance, so under data each p-well sits at its average while the source steps by 0.6 V, and the body effect takes the follower's gain from the replica node to 0.77 to 0.87 (follower_gain). With the gain measured and used, the model's swing at the far end lay within 0.5 to 4.0% of the transistors' at the four corners with the 18-unit p-well bias (`signoff sim signoff/rasdrv.toml model --corner X`, build/work/m2_model_X, extracted core), and lies within 0.4 to 2.8% with the 16-unit bias (`make records`, doc/records.md). The same gain below one is why the replica swing was set to 0.64 V, and why the link testbench's load step under data reads 6 to 8% below the static im (signoff/pending, load_step).

The worst agreement is at ss_cold (2.8%), where the follower's gain under data is lowest (0.78). The model has one gain and one output resistance for both states, which it takes as the mean of the two. Its far-end edges read 105 to 110 ps for both rise and fall, where the transistors read 120 to 127 ps rising and 102 to 104 ps falling, and its data-dependent jitter is 7.0 to 7.3 ps against 11.4 to 14.7 ps for the transistors on the same stream (doc/records.md), so the model's ddj row is an estimate that runs low.

## S22 with fast transistors at -40 C

The s22 testbench with ff transistors and low passives at -40 C, a corner inside the specification's ranges that the locked corners leave out, read -9.92 to -11.36 dB in the one state at 1.62 and 1.98 V with RREF 600 and 606 ohm, and ff_hot with RREF 600 ohm read -11.95 dB (`signoff sim signoff/rasdrv.toml s22 --corner ff_hot --at temp=-40 --at vdd=1.62,1.98 --at rref=600,606`, extracted core, runs in build/work/base_ffcold and base_ffh600). At 1.98 V and 600 ohm the calibration found code 14, the followers carried 1.15 mA in the zero state and 1.50 mA in the one state, and the one state's port read 25.8 ohm, nearly real, from 10 to 400 MHz.

NF was 84 reference units and twelve PTAT cell units, and both scale with 1/R of the on-chip res_high_po, so at ff with low passives the followers carried about 28% more than at ss with high passives at the same temperature. The followers want about the same current at both. A sweep of one follower (240/0.15 um, p-well 0.6 V above its source, OUT at 0.31 V, build/work/fol) gives 1/(gm + gmbs + gds) of 34.8 ohm at 1.0 mA and 25.7 ohm at 1.4 mA at ff and -40 C, and 38.2 and 29.3 ohm at ss and -40 C. The body term is about 40% of gm, because the p-well sits 0.6 V forward at -40 C. The calibration also lands 2 to 4 LSB above the code of settled operating points at ff with 600 ohm (trial_settling in signoff/pending), and each code above it moves about 0.06 mA from the zero state's follower to the one state's.

NF is now a cascoded copy of the master diode (1.13 of its current, its drain at the master's drain) plus seven PTAT cell units. After calibration the master current is set against the external resistor, so about 70% of NF no longer follows the resistor corner, and the PTAT share gives the slope with temperature. The split was set by the ss corners, which are limited near 1 GHz, where less follower current costs S22. Three sizings were run on the whole circuit (`signoff sim signoff/rasdrv.toml s22 --corner X`, extracted core).

| Attempt | NF | ff, -40 C, 600 ohm | ff_hot, 600 ohm | ss_hot at the code, 6 LSB above | ss_cold 6 LSB off |
|---|---|---|---|---|---|
| 1 | 55 uA master copy, 12 PTAT units | -15.3 dB (1.98 V) | -12.95 dB | -12.41, -11.76 dB | -11.51 dB |
| 2 | 62 uA master copy, 82 uA of PTAT units switched by the code, sense cascode on TAILF | -15.7, -16.1 dB | -13.85 dB | -13.17, -11.96 dB | -12.90 dB |
| 3 (built) | 99 uA master copy, 7 PTAT units | -12.47, -13.01 dB | -12.71 dB | -12.89, -12.03 dB | -13.11 dB |

Attempts 1 and 2 took ss_hot or ss_cold off their s22 and s22_offcode figures. The built sizing keeps the followers at 0.99 and 0.97 mA at ss_cold and 1.23 and 1.09 mA at ss_hot, against 1.01, 0.99, 1.27 and 1.12 mA before, and at ff and -40 C they carry 0.89 to 1.02 mA in the zero state and 1.12 to 1.22 mA in the one state.

Two changes of the calibration were tried in scratch copies of the cal deck at ff_hot (build/work/cal_v2, v3) and not kept. With the sense cascode amplifier on TAILF the code landed within -2 to +1 LSB of the settled code, but at ff_hot with 606 ohm it fell from 15 to 12, which takes the load current 0.2 mA lower there. With the master's cascode on CASG and the sense path left running, it landed 1 LSB low, but every code moved down by about seven and VPR started the calibration at 1.23 V. The margin left at ff with 600 ohm is therefore thin, and trial_settling stays open.

A review of the built sizing (design review, R56) found the servo's phase margin at 53.6 degrees in the zero state at ff, 1.98 V, -40 C with RREF 600 ohm (crossover 197 kHz), where the same case read 55.3 degrees with the earlier NF. The servo op-amp's Miller capacitor is now 16 pF (ccw=90 on that instance), which gave 59.0 degrees there and 71.5 degrees at 66.5 kHz at ss_cold in the review's runs, and the row servo_pm_ff_cold keeps the case. The review also found the follower's one-state current 14.9 to 22.2% off its zero-state current at ff and its zero-state 1/gm at 62.5 ohm at ff, 1.62 V, 85 C, against the plan's 10% and 60 ohm, and both stand in signoff/pending.

## Calibration at ff with the master's drain on the rail

With 594 ohm at ff, 1.98 V, -40 C the calibration finds code 14 where settled operating points give 12, and the s22 row reads -11.51 dB in the one state (`signoff sim signoff/rasdrv.toml s22 --corner ff_hot --at temp=-40 --at vdd=1.98 --at rref=594`, extracted core, build/work/s22_base594). A copy of the cal deck that wrote RREF and both drains at each decision (build/work/diag) showed RREF 17 to 22 mV, about 2 LSB, below its settled value at every decision after the first. The master's drain sits under a copy of the output switch on VPR, which the rail loop moves slowly after each code step, and the sense unit's drain under the sense amplifier's own loop. At the decision for code 14 the master's drain was 7 mV above and SDRN 4 mV below their settled values, and both units sit in their knee, so the ratio of sense current to DAC current moved with them. In the settled state the master's drain also sits 12 to 16 mV above the tail node at that corner.

The attempts put the master's and the dump's copy devices on CASG, the sense cascode's gate, so that the master's drain follows SDRN through each trial. The sense unit and its diode leg then had to keep running after calibration so that CASG stays regulated, with only the RREF leg's cascode gate switched. They were run with the cal and s22 testbenches and scratch decks in build/work, extracted core.

| Attempt | Change | Result |
|---|---|---|
| 1 | copy on CASG (6.9 um), master 29.2 um, a PMOS switch on the RREF leg's cascode gate | codes 22, 63, 48 and 7 at tt, ss_cold, ss_hot and ff_hot, because the PMOS switch is off at the 0.33 V cascode bias and the RREF leg's gate floated |
| 2 | transmission gate on the RREF leg's cascode gate | codes 24, 35, 38 and 12, equal to the settled search at tt, ss_cold and ss_hot and at ff, 1.98 V, -40 C with 594 ohm (12, -12.61 dB), but 12 against 10 at ff_hot, where the master's drain sat 9.8 mV below SDRN and both moved about 8 mV together in each trial |
| 3 | copy 7.6 um | ff_hot found 12, its settled code, with the drains 5.5 mV apart there and 8.5 mV at ss_cold, but the start-up bench at ff_hot did not settle, because the reset code's excess current held OUT at 0.17 V with the switch near triode, and the sense cascode loop's margin fell to 57.0 degrees |
| 4 | master 30.4 um, sense amplifier ccw=64 | codes 28, 39, 44 and 14, and 15 at ff, 1.98 V, -40 C with 594 ohm, equal to operating-point searches there (build/work/fin), where the s22 row read -13.26 dB |

The CI run of attempt 4 (commit 08029d8, fresh clone, empty HOME) met s22_ff_cold in all six cases, but s22_offcode at ss_hot fell from -12.03 to -11.29 dB, because the calibrated current there rose from 11.93 to 12.16 mA, and the start-up row at ss_hot did not settle, with KNOB still moving 3.5 mV in the last 10 us. The start-up bench had already moved from 4.7 and 12.9 us to 17.9 us at ff_hot and ss_cold (design review runs against the scratch runs of attempt 4). A change that worsens a listed miss is left out, so the master's drain stays on VPR, and s22_ff_cold stands in signoff/pending with -11.51 dB.

The design review of attempts 1 and 2 (R57 to R61) also found a surge in the supply ramp. CASG sits near 0.19 V while the sense amplifier wakes, so a copy on CASG is off and nothing holds TB. A scratch copy of the start-up deck at ff, 1.98 V, -40 C (build/work/su_pk) read TB up to 1.91 V and 167 mA from the supply for about 1 us. A 1/20 um PMOS pull-up on CASG did not help: the start-up bench read 17.6, 17.9 and 14.3 us at ff_hot, ss_cold and ff, 1.98 V, -40 C with it against 17.9, 17.9 and 14.8 us without, and TB still peaked at 1.91 V. A copy on CASG therefore needs its own start-up path as well as a cure for the higher current at ss_hot, and neither was found in this round.
