# Rejection, slew and common-mode range of the Miller OTA

Four benches measure what the binding rows leave out: the rejection of a common-mode and of a supply ripple, the slew rate, and the input common-mode range. Sign-off runs each of them on the extracted netlist at the 3 corners and 3 temperatures. The first three feed the stretch rows of the specification, and the fourth feeds four rows of our own, which gate sign-off: `range_cm_below` and `range_cm_above` for the input stage, and `range_buffer_below` and `range_buffer_above` for the buffer.

## Methods

| Bench | Circuit | Figure |
|---|---|---|
| `cmrr.sp` | unity-gain buffer with one 1 kHz source on `inp` and a second in series with the feedback, so both inputs carry the same ripple | `cmrr_1k_db`, the ripple over the output |
| `psrr.sp` | unity-gain buffer with 1 kHz ripple on `vdd` | `psrr_1k_db`, the ripple over the output, which equals the ripple referred to the input at a gain of one |
| `slew.sp` | unity-gain buffer, step from vcm to vcm + 0.4 V and back, 10 ns edges, time steps of at most 0.1 ns | `sr_rise_vus` and `sr_fall_vus`, the mean rate of each edge from vcm + 0.1 V to vcm + 0.3 V (25 to 75 % of the step), and `sr_vus`, the smaller |
| `cmr.sp` | loop probe in the feedback at 1 Hz, whose DC value first shifts the output back to vcm while `vin` moves and then stays at zero, so the output follows | `below_mv` and `above_mv` with the output held, `buffer_below_mv` and `buffer_above_mv` with it following: how far vcm can fall and rise before the loop gain drops 1 dB under its value at vcm, or the whole distance to the rail |

With the output held at vcm the margins are those of the input pair and the tail. In the buffer the output follows vcm, so the second stage's headroom counts as well, and at low vcm M6 loses gain before the pair does (review of the sized block, D3). Both are rows, because the buffer is how the block is used in every bench, while the held margins show which stage sets the range.

The common-mode search moves vcm in 50 mV steps, halves the last step five times and interpolates in the remaining 1.56 mV. It prints no margin when the loop gain at vcm is not above 0 dB, or when a search runs past 40 steps. One point costs about 32 s on the extracted netlist for the four searches, because every operating point there needs gmin stepping.

## Figures at sign-off

`signoff run signoff/miller_ota.toml` (signoff 1.6c) on a copy of the working tree before the commit of the operating ranges (the block sized for the ranges, with the pair's well on vdd) gave these figures on the extracted netlist. Of the rows below only `range_buffer_below` failed, as it is listed in `signoff/pending`.

| Figure | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C | Row |
|---|---|---|---|---|---|---|---|---|---|---|
| CMRR at 1 kHz (dB) | 82.5 | 77.9 | 72.3 | 80.8 | 76.8 | 72.4 | 80.6 | 76.8 | 71.4 | at least 80, stretch |
| PSRR at 1 kHz (dB) | 82.4 | 83.4 | 86.1 | 75.6 | 76.1 | 77.6 | 87.9 | 89.4 | 94.7 | at least 70, stretch |
| Slew rate, rising (V/us) | 9.52 | 9.60 | 9.46 | 6.91 | 7.59 | 8.09 | 10.86 | 10.90 | 10.54 |  |
| Slew rate, falling (V/us) | 12.06 | 11.62 | 10.97 | 11.15 | 10.86 | 10.17 | 13.44 | 12.92 | 12.19 |  |
| Slew rate, slower edge (V/us) | 9.52 | 9.60 | 9.46 | 6.91 | 7.59 | 8.09 | 10.86 | 10.90 | 10.54 | at least 10, stretch |
| Margin below vcm, output held (mV) | 103.1 | 105.9 | 86.5 | 94.3 | 95.7 | 73.6 | 110.0 | 114.0 | 98.1 | at least 50 |
| Margin above vcm, output held (mV) | 636 | 614 | 682 | 480 | 445 | 513 | 803 | 787 | 859 | at least 50 |
| Margin below vcm, buffer (mV) | 52.4 | 47.6 | 24.9 | 51.2 | 46.4 | 23.9 | 53.2 | 48.5 | 26.0 | at least 50 |
| Margin above vcm, buffer (mV) | 639 | 622 | 637 | 504 | 468 | 497 | 778 | 771 | 773 | at least 50 |

- CMRR misses 80 dB at the six points at 27 and 125 degC, worst 71.4 dB at ff and 125 degC (`doc/miller_ota/rejection.md`).
- PSRR meets 70 dB everywhere, worst 75.6 dB at ss and -40 degC.
- The slew rate misses 10 V/us at the tt and ss points, worst 6.91 V/us at ss and -40 degC, and the rising edge is the slower one everywhere. The step takes the input to vcm + 0.4 V, past the high end of the common-mode range, where the tail runs out of headroom at 1.08 V with the pair's well on vdd.
- With the output held, the margin below vcm now meets 50 mV everywhere, because the well on vdd gives the pair more VSD. In the buffer it misses at 27 and 125 degC, worst 23.9 mV at ss and 125 degC, while the range rows hold the gain above 55 dB at vcm 0.25 V.

The rows `cmrr_1k_mismatch` and `psrr_1k_mismatch` run the two rejection benches under mismatch with 40 samples and are judged on every sample, so on the least. Each runs where its least sample reads least (ff and 125 degC for CMRR, ss and -40 degC for PSRR), and `make mc` checks that at all nine points and gives their tails (`doc/miller_ota/monte_carlo.md`). Where the matched CMRR is high, mismatch takes much more from it, and the spread in dB is skewed. At ff and -40 degC, 84.4 dB matched, 40 samples read mean - 3 sigma of 60.3 dB, while in `make mc` at 708691b, when the row sat there, no sample of 200 read below 76.4 dB. Mean - 3 sigma there says more about the skew than about the parts. `signoff sim signoff/miller_ota.toml cmrr --corner tt --at temp=-40,27 --samples 40`, run with the bench and layout of 6cecfed, read 81.3 to 115.3 dB at -40 degC and 77.9 to 102.8 dB at 27 degC, against 104.1 and 82.6 dB matched.

## Second methods

Each bench is held to a second method at tt and 27 degC on the schematic in the tests, and to stand-ins with known answers.

| Bench | Second method | Bench | Second method | Test |
|---|---|---|---|---|
| cmrr | open-loop differential gain over open-loop common-mode gain, loop closed at DC by 1 GH | 83.074 dB | 83.068 dB | `tests/test_rejection_benches.py` |
| psrr | open-loop differential gain over open-loop supply gain | 84.380 dB | 84.374 dB | `tests/test_rejection_benches.py` |
| slew, falling | M5's current over Cc (40.14 uA over 3.956 pF, Cc from its own run, which the kit's area and edge values give to 0.1 %) | 8.91 V/us | 10.15 V/us | `tests/test_slew_cmr_benches.py` |
| slew, rising | M5's current over Cc and the gate of M2 cut off (0.564 pF, the kit's device alone at VSG = 0 and VSD = 0.55 V) | 8.39 V/us | 8.88 V/us | `tests/test_slew_cmr_benches.py` |
| slew, slower edge | M5's current over Cc | 8.39 V/us | 10.15 V/us | `tests/test_slew_cmr_benches.py` |
| slew, both edges | rate at 0.55 V of a 0.3 V to 0.8 V step with 1 ns edges | 8.39 and 8.91 V/us | 7.97 and 9.19 V/us | `tests/test_slew_cmr_benches.py` |
| cmr, output held | DC sweeps of vin in 1 mV steps, the loop gain from a 2 mV step of a source in the loop | 69.06 and 625.96 mV | 69.07 and 625.95 mV | `tests/test_slew_cmr_benches.py` |
| cmr, buffer | the same with the output following | 40.13 and 630.62 mV | 40.13 and 630.61 mV | `tests/test_slew_cmr_benches.py` |

The closed-loop benches read the open-loop ratio with 1 + Ad in place of Ad, which bounds the difference at 0.007 dB here. The slew bench's falling edge reads 12 % under M5's current over Cc, and its rising edge 5.5 % under that current over Cc and M2's gate cut off. These were run on the committed schematic of the re-sized block by `tests/test_slew_cmr_benches.py`. The common-mode margins agree within the 2.56 mV that the two step sizes allow, and the DC sweep's nominal gain is within 0.0001 dB of the bench's 62.408 dB.

The stand-ins put each figure on the right side of its row's limit: CMRR of 79.9 and 80.1 dB, PSRR of 69.9 and 70.1 dB, slew rates of 9.9 and 10.1 V/us on either edge and either edge the slower, and margins of 49 and 51 mV on either side, for both searches. A stand-in whose gain follows the output's level narrows only the buffer's margins. The slew bench fails on an undriven output and on one that rises but never falls, because a failed measure leaves no rate to print. The cmr bench prints no margin at a loop gain of -0.1 dB at vcm (an undriven output read -22 dB and once passed both rows) and reads one at +0.1 dB, and it fails a search of 41 steps and completes one of 40.

## Against earlier figures

A review of the first cut measured CMRR of 69.6 to 79.5 dB and PSRR of 70.7 to 84.7 dB over the 9 points after extraction, with a series common-mode source, 1 V of ripple on vdd and a 0.2 V step. Our benches on the first cut's schematic (`tests/cases/first_cut_sizes.toml`) read 69.8 to 79.7 dB and 70.8 to 84.7 dB, within 0.3 dB of the review at both ends of each range. The sized block differs from the first cut, so its own figures above differ by more.

For slew the same review gave at least 17.3 V/us. The earlier slew bench (the largest rate of a 0.2 V step with 1 ns edges) on the first cut's schematic read 11.7 to 19.3 V/us, lowest at 125 degC (11.7 to 12.5 V/us), so the two differ by more than 20 % there. The review did not write down how it read the rate beyond the step, so we can't say which part of the edge it took. The present bench has not been run on the first cut.

The review of the first cut also found the loop gain of the buffer 2 dB down at vcm 0.25 V at ff and 125 degC. On the first cut's schematic the cmr bench puts the buffer's 1 dB point 32.6 mV below vcm there, at 0.267 V, which agrees. The review of the sized block read 63.5 dB of CMRR at ff and 125 degC and 80 to 96 dB at ss. On the block it reviewed the cmrr bench read 63.2 dB and 79.8 to 98.6 dB.

## Against the sizing's predictions

`make rejection` compares the engine's CMRR, PSRR and slew rate with the sign-off run above at each of its 9 points and writes `doc/miller_ota/rejection.md`.

| Figure | Points within the bound | Largest difference |
|---|---|---|
| CMRR (dB) | 5 of 9 within 3 dB | -25.2 dB at ss, -40 degC (82.1 predicted, 107.3 read) |
| PSRR (dB) | 9 of 9 within 3 dB | -1.9 dB at ff, 125 degC |
| Slew rate (V/us) | 8 of 9 within 20 % | +28.5 % at ss, -40 degC (7.82 predicted, 6.08 read) |

The CMRR prediction now solves M1 and M3 at their own bias. In this buffer the mirror cancels the tail's share down to about (gds3 + gds1)/gm3 of it, and what is left is of the size of the difference between M1's and M2's output conductances, which their drain voltages set (n1 at the mirror's VGS, x at M6's). With ngspice's own small-signal values the model gives the schematic's bench within 0.01 dB at all 9 points, so nothing of the circuit is missing. The worst point, ff at 125 degC, is predicted within 0.2 dB. At the cold and ss points the two terms nearly cancel, the tables' gds slope against VSD is too coarse to follow them, and the prediction reads up to 25 dB under the bench, on the safe side. These misses stay open as `suwen:rejection_prediction` (review of the sized block, D2).

## Slew rate

The pair is large (184 um2 of gate per device), and its gate and well capacitance hang on the tail node. An earlier bench read the largest rate of a 0.2 V step once its 1 ns input edge had ended. That edge pushes charge through the pair's gates into the tail, and the burst of current that follows moved the output faster than the tail current over Cc would, so the figure followed the edge (19.9 V/us with 1 ns edges and 10.45 V/us with 10 ns edges on the rising edge at tt and -40 degC, on the schematic of an earlier sizing).

The bench now steps from vcm to vcm + 0.4 V with 10 ns edges and times each edge from vcm + 0.1 V to vcm + 0.3 V. The levels are taken from the input's first value, so they follow vcm. A rate read at one level falls on the ringing of the Cc and Rz branch, whose period is about 5 ns. On the schematic at tt and 27 degC, with input edges of 1 to 40 ns, the rate at vcm + 0.2 V moved by up to 35 % on the rising edge, and the mean over the middle half by 13 % rising and 18 % falling (V/us, rising first):

| Input edge | 1 ns | 2 ns | 5 ns | 10 ns | 15 ns | 20 ns | 30 ns | 40 ns |
|---|---|---|---|---|---|---|---|---|
| At vcm + 0.2 V | 8.81, 10.21 | 8.72, 10.22 | 8.35, 10.32 | 7.97, 9.89 | 9.67, 8.64 | 10.73, 11.85 | 9.58, 10.77 | 8.50, 9.12 |
| Mean over the middle half | 8.93, 9.37 | 8.99, 9.37 | 9.20, 9.66 | 9.41, 10.20 | 9.42, 10.56 | 9.46, 10.67 | 9.29, 10.31 | 8.35, 9.02 |

These runs were made on the schematic of an intermediate sizing (tail 45.1 uA, Cc 3.925 pF) with ngspice decks of our own, kept out of the repository. With time steps of 1 ns the rate reads within 0.8 % of 0.05 ns.

### Model

On the falling edge M1 is cut off. M2's gate holds still, so the tail does too, and the tail current flows into Cc alone. On the rising edge M2 is cut off and M1's source follows the output, so the tail node rises with it. The tail current then charges Cc and the capacitance on the tail as well. M7 supplies the load with what is left after the tail's share while the mirror still pulls x down, and once x has reached ground Cc hangs on the output beside the load and M7 charges both. The engine takes

- falling: I5 / Cc,
- rising: the lesser of I5 / (Cc + Ctail) and the greater of (I7 - I5) / CL and I7 / (CL + Cc).

Ctail is M2 cut off (its gate to source and well and its drain junction, from the pmos table at VSG = 0), M1's drain junction and M5's drain. With the well on vdd it is M2's gate to source and both source junctions instead. From the tables Ctail is 0.62 to 0.67 pF over the 9 points. In the model the rising edge is never the faster one, and the sign-off run agrees at every point.

For the block sized before the operating ranges, with the well on the tail, the rising edge was predicted within 20 % at 8 of 9 points after extraction, worst +28.5 % at ss and -40 degC. For the block sized for the ranges, with the well on vdd, it is predicted 20.5 to 48.8 % above the bench at every point (`doc/miller_ota/rejection.md`), because the step takes the input past the common-mode range and the tail runs out of headroom, which the model leaves out. Most of what is left is the tail current's sag. While the output rises the tail climbs to 0.77 to 0.96 V, so M5 keeps only 0.12 to 0.55 V of VSD, and a run on the schematic read I5 6 to 15 % under its value at vcm. M5 looked up in the table at that tail voltage loses only 1 to 12 %, and M7 dropped from 146 to 137 uA at the same time, so the gate that M5 and M7 share probably moves with the edge as well. The slew_rate row stays open in `signoff/pending`.

## Common-mode margins against VSD minus VDsat

The first-cut probe (`python -m suwen.studies.first_cut`, run on the record committed before the re-sizing of the margins work, with M7 at 55 fingers, and with its output kept out of the repository) reads the pair's and the tail's VSD minus VDsat on the schematic at vcm 0.3 V.

| Point | Pair VSD - VDsat (mV) | Below, held (mV) | Below, buffer (mV) | Tail VSD - VDsat (mV) | Above, held (mV) | Above, buffer (mV) |
|---|---|---|---|---|---|---|
| tt, 27 degC | 169 | 69.1 | 40.1 | 369 | 626 | 631 |
| ss, 27 degC | 173 | 68.8 | 40.5 | 201 | 453 | 475 |
| ss, 125 degC | 95 | 33.5 | 18.4 | 236 | 536 | 509 |
| ff, 125 degC | 76 | 30.3 | 17.6 | 579 | 888 | 787 |

The margins are from the cmr bench on the same schematic. The pair loses 1 dB of loop gain while it still has 70 to 100 mV above VDsat, because its output resistance falls well before the edge of saturation. So holding VSD 50 mV above VDsat, as the sizing does, leaves the margin below vcm short when hot. In the buffer the second stage's headroom takes a further 13 to 29 mV.

Above vcm the tail leaves saturation long before the loop gain at 1 Hz drops 1 dB. That gain is gm times the output resistance in each stage, which barely changes with the current, so it holds while the tail starves. A run made during the review of the benches (the cmr search on the schematic with a 0 V source in M5's drain, not kept in the repository) read the tail at 3.16 uA of its 40.14 uA at the upper edge at tt and 27 degC, with the unity-gain frequency at 1.85 MHz against 19.1 MHz at vcm. The margins above therefore overstate the range in which the block keeps its bandwidth and its CMRR. The range rows now hold the UGBW and the phase margin at both ends of the specification's common-mode range (`range_ugbw_cm`, `range_pm_cm`), and `range_cmrr_cm` reads the CMRR there.

## Output swing and inverting gain

Two more benches hold the block in ordinary use, with the output away from vcm and with a resistive network on `inn`. Both place `inp` at vcm and load `out` with `cload`. The inverting bench uses 100 kOhm for the input and the feedback resistor, as the specification's rule for resistive feedback does. The swing bench uses 1 MOhm, because 100 kOhm from the output to the virtual ground loaded the second stage and cost 1.2 to 2.2 dB of the gain it reads (review of the operating ranges, R13-3). The sizing predicts the swing gain with the 1 MOhm load beside M6 and M7 (`HOLDING_OHMS`), and the gate current of the pair, about 0.17 nA at ff and 125 degC, moves the output by 0.17 mV across it, which the bench's centring removes.

| Bench | Circuit | Figure |
|---|---|---|
| `swing.sp` | inverting gain of -1 about vcm with 1 MOhm resistors, the source on the input resistor set so that the output sits 0.25 V (`out_room`) above vss (`out_end=0`) or below vdd (`out_end=1`) | `vout`, the output's DC level, and `gain_db`, 20 log of \|v(out) / (v(inp) - v(inn))\| at 1 Hz |
| `inverting.sp` | inverting gain of -1 with `cf` (default 1 pF) across the feedback resistor, the source at vcm, and Tian's two injections at the output as in `ac.sp` | `gain_db`, `ugbw_mhz` and `pm_deg` of the loop gain |

The swing bench starts the source at 2 vcm minus the output's end and then moves it three times by the output's remaining distance from the end, which the closed-loop gain of -1 removes. It always prints `vout`. If the output is still more than 5 mV from its end, the bench echoes an error and prints no gain, so a clamped or undriven output can't pass the gain rows. The range rows set `out_end` and `out_room` from the specification's output range, and the inverting row sets `cf` to the sizing record's input capacitance rounded up to 10 fF (0.53 pF for the committed block). Before the operating ranges, without a feedback capacitor (`cf=0`), the inverting bench read 45.5 deg of phase margin at tt and 27 degC on the schematic of the earlier block, against 95.9 deg with 1 pF.

### Bias current

Every bench declares `.param ibias=10u` and sinks `{ibias}` from the `ibias` pin (the start-up bench scales its reference sink with it). The default must equal `bias_current` of the specification, which `tests/test_range_benches.py` checks for every deck in `benches/miller_ota`. signoff places the `at` parameters after the deck's own, and `suwen.sim.simulate` places its parameters just before the deck's `.end` for the same reason, because ngspice keeps the last value given to a parameter.

### Second methods

The comparisons below were made by the jobs of `tests/test_range_benches.py` and `tests/test_feedback.py` at tt and 27 degC on the schematic of the block sized for the operating ranges, run from the working tree before the issue's commit.

| Bench | Second method | Bench | Second method | Bound |
|---|---|---|---|---|
| swing, output at 0.25 V | slope between two operating points with the source 2 mV either side of where a DC sweep puts the output at its end, with reltol 1e-8 and vntol 1e-12 | 61.820 dB | 61.819 dB | 1 dB |
| swing, output at 0.95 V | the same | 62.277 dB | 62.276 dB | 1 dB |
| inverting, phase margin | Middlebrook's voltage injection alone, -v(out)/v(feedback) | 93.89 deg | 95.16 deg | 2 deg |
| inverting, UGBW | the same | 15.25 MHz | 15.04 MHz | 5 % |
| op, supply current per unit of `ibias` | 1 + (W5 + W7)/W8 from the netlist (M5, M7 and M8 at L = 1 um) | 26.75 (216.67 uA at 8 uA, 323.68 uA at 12 uA) | 26.50 | 3 % |
| capacitance at inn (`tests/cases/inverting_cin.sp`) | the sizing's input capacitance at the same point | 0.444 pF | 0.495 pF | -5 % to +25 % |

The voltage injection reads high wherever the block's output impedance is not small against the network behind the probe. At 1 Hz it reads the loop gain 0.43 dB above Tian's 56.10 dB. Near the crossover Cc lowers the output impedance, but `cf` lowers the network's impedance as well, and on the earlier block the two margins differed by 0.28 deg at `cf=0`, 1.12 deg at 0.6 pF and 1.75 deg at 1 pF. The comparison is made at the bench's default of 1 pF, and the gain at 1 Hz is not compared.

The capacitance at inn is read from the admittance that the two 100 kOhm resistors feed into the block at 100 kHz, and reads the same within 0.01 % with 1 MOhm resistors. The sizing's figure is M1's gate-source capacitance at half, because the tail follows inn by half, its gate-drain capacitance raised by the swing of the mirror's diode, its gate-to-well capacitance whole with the well on vdd, and 20 fF of routing. It is meant to lie above the circuit's, because a feedback capacitor too large adds phase lead while one too small adds lag.

The stand-ins put each figure on either side of its limit by 0.1 in the row's unit. The swing stand-in has one gain below mid-supply and another above it, 54.9 and 55.1 dB at 1 Hz in both orders, so each end must read its own gain. The inverting stand-in has three poles and 0.6 pF on `inn`, with one time constant solved so that its gain, UGBW or phase margin lands on 54.9 or 55.1 dB, 9.9 or 10.1 MHz, or 59.9 or 60.1 deg, and the bench agrees with the model within 0.001 dB, 0.04 % and 0.01 deg. A stand-in clamped 50 mV short of either end must fail the swing bench, and an undriven output or a stand-in with a syntax error must fail both benches.

## Open points

- `miller_ota:spec:range_buffer_below`: 23.9 mV at ss and 125 degC against 50 mV, in the buffer, where the second stage's headroom takes part of the pair's margin.
- `suwen:cmrr_1k`, `suwen:cmrr_1k_mismatch`, `suwen:range_cmrr_cm` and `suwen:slew_rate`: the stretch rows missed above.
- `suwen:rejection_prediction`: the engine's CMRR, PSRR and slew predictions against the benches.
- `suwen:feedback_rule`: the inverting row can't tell a feedback capacitor of half the rule's.
