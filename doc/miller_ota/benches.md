# Rejection, slew and common-mode range of the Miller OTA

Four benches measure what the binding rows leave out: the rejection of a common-mode and of a supply ripple, the slew rate, and the input common-mode range. Sign-off runs each of them on the extracted netlist at the 3 corners and 3 temperatures. The first three feed the stretch rows of the specification, and the fourth feeds four rows of our own, which gate sign-off: `range_cm_below` and `range_cm_above` for the input stage, and `range_buffer_below` and `range_buffer_above` for the buffer.

## Methods

| Bench | Circuit | Figure |
|---|---|---|
| `cmrr.sp` | unity-gain buffer with one 1 kHz source on `inp` and a second in series with the feedback, so both inputs carry the same ripple | `cmrr_1k_db`, the ripple over the output |
| `psrr.sp` | unity-gain buffer with 1 kHz ripple on `vdd` | `psrr_1k_db`, the ripple over the output, which equals the ripple referred to the input at a gain of one |
| `slew.sp` | unity-gain buffer, step from vcm - 0.1 V to vcm + 0.1 V and back, 1 ns edges, time steps of at most 0.1 ns | `sr_rise_vus` and `sr_fall_vus`, the largest rate of change of each edge once the input edge has ended, and `sr_vus`, the smaller |
| `cmr.sp` | loop probe in the feedback at 1 Hz, whose DC value first shifts the output back to vcm while `vin` moves and then stays at zero, so the output follows | `below_mv` and `above_mv` with the output held, `buffer_below_mv` and `buffer_above_mv` with it following: how far vcm can fall and rise before the loop gain drops 1 dB under its value at vcm, or the whole distance to the rail |

With the output held at vcm the margins are those of the input pair and the tail. In the buffer the output follows vcm, so the second stage's headroom counts as well, and at low vcm M6 loses gain before the pair does (review of the sized block, D3). Both are rows, because the buffer is how the block is used in every bench, while the held margins show which stage sets the range.

The common-mode search moves vcm in 50 mV steps, halves the last step five times and interpolates in the remaining 1.56 mV. It prints no margin when the loop gain at vcm is not above 0 dB, or when a search runs past 40 steps. One point costs about 32 s on the extracted netlist for the four searches, because every operating point there needs gmin stepping.

## Figures at sign-off

`make` at commit 1edb2f6 ran `signoff run signoff/miller_ota.toml` (signoff 1.6c). The rows `range_cm_below` and `range_buffer_below` failed, and 11 of 11 faults were caught. Both rows are listed in `signoff/pending` since, so the same run now ends SIGNOFF OPEN. Figures are on the extracted netlist.

| Figure | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C | Row |
|---|---|---|---|---|---|---|---|---|---|---|
| CMRR at 1 kHz (dB) | 104.1 | 82.6 | 69.5 | 98.6 | 88.4 | 79.8 | 84.4 | 76.8 | 63.2 | at least 80, stretch |
| PSRR at 1 kHz (dB) | 84.0 | 84.3 | 85.1 | 77.6 | 78.0 | 79.0 | 88.8 | 89.2 | 89.6 | at least 70, stretch |
| Slew rate, rising (V/us) | 17.67 | 14.13 | 9.69 | 17.94 | 14.36 | 9.84 | 17.44 | 13.99 | 9.59 | |
| Slew rate, falling (V/us) | 18.44 | 13.16 | 8.24 | 19.36 | 13.87 | 8.56 | 17.51 | 12.53 | 8.08 | |
| Slew rate, slower edge (V/us) | 17.67 | 13.16 | 8.24 | 17.94 | 13.87 | 8.56 | 17.44 | 12.53 | 8.08 | at least 10, stretch |
| Margin below vcm, output held (mV) | 75.7 | 68.6 | 32.3 | 74.8 | 68.4 | 33.1 | 74.8 | 66.7 | 29.9 | at least 50 |
| Margin above vcm, output held (mV) | 671 | 626 | 710 | 508 | 452 | 536 | 831 | 803 | 888 | at least 50 |
| Margin below vcm, buffer (mV) | 45.0 | 39.9 | 17.9 | 45.5 | 40.3 | 18.1 | 44.1 | 39.0 | 17.3 | at least 50 |
| Margin above vcm, buffer (mV) | 649 | 629 | 649 | 510 | 473 | 507 | 787 | 779 | 786 | at least 50 |

- CMRR misses 80 dB at 4 of 9 points, worst 63.2 dB at ff and 125 degC. It falls by 35 to 40 dB from -40 to 125 degC at every corner, and the schematic shows the same fall (109.5 to 69.9 dB at tt), so it comes from the devices and not from the wiring.
- PSRR meets 70 dB everywhere, worst 77.6 dB at ss and -40 degC.
- The slew rate misses 10 V/us at the three 125 degC points, worst 8.08 V/us at ff. The slower edge is the falling one at 27 and 125 degC.
- With the output held, the margin below vcm misses 50 mV at the three 125 degC points, worst 29.9 mV at ff. In the buffer it misses at every point, worst 17.3 mV at ff and 125 degC. The margins above are at least 452 mV.

The rows `cmrr_1k_mismatch` and `psrr_1k_mismatch` run the two rejection benches under mismatch with 40 samples and are judged on every sample, so on the least. Each runs where its least sample reads least (ff and 125 degC for CMRR, ss and -40 degC for PSRR), and `make mc` checks that at all nine points and gives their tails (`doc/miller_ota/monte_carlo.md`). Where the matched CMRR is high, mismatch takes much more from it, and the spread in dB is skewed. At ff and -40 degC, 84.4 dB matched, 40 samples read mean - 3 sigma of 60.3 dB, while in `make mc` at 708691b, when the row sat there, no sample of 200 read below 76.4 dB. Mean - 3 sigma there says more about the skew than about the parts. `signoff sim signoff/miller_ota.toml cmrr --corner tt --at temp=-40,27 --samples 40`, run with the bench and layout of 6cecfed, read 81.3 to 115.3 dB at -40 degC and 77.9 to 102.8 dB at 27 degC, against 104.1 and 82.6 dB matched.

## Second methods

Each bench is held to a second method at tt and 27 degC on the schematic in the tests, and to stand-ins with known answers.

| Bench | Second method | Bench | Second method | Test |
|---|---|---|---|---|
| cmrr | open-loop differential gain over open-loop common-mode gain, loop closed at DC by 1 GH | 83.074 dB | 83.068 dB | `tests/test_rejection_benches.py` |
| psrr | open-loop differential gain over open-loop supply gain | 84.380 dB | 84.374 dB | `tests/test_rejection_benches.py` |
| slew | M5's current over Cc (40.138 uA over 3.956 pF, Cc from its own run, which the kit's area and edge values give to 0.1 %) | 14.34 V/us | 10.15 V/us | `tests/test_slew_cmr_benches.py`, listed miss |
| slew | falling rate at 0.55 V of a 0.3 V to 0.8 V step against the same | 9.22 V/us | 10.15 V/us | `tests/test_slew_cmr_benches.py` |
| cmr, output held | DC sweeps of vin in 1 mV steps, the loop gain from a 2 mV step of a source in the loop | 69.06 and 625.96 mV | 69.07 and 625.95 mV | `tests/test_slew_cmr_benches.py` |
| cmr, buffer | the same with the output following | 40.13 and 630.62 mV | 40.13 and 630.61 mV | `tests/test_slew_cmr_benches.py` |

The closed-loop benches read the open-loop ratio with 1 + Ad in place of Ad, which bounds the difference at 0.007 dB here. The slew bench misses its second method by 41 %, for the reason given below. The common-mode margins agree within the 2.56 mV that the two step sizes allow, and the DC sweep's nominal gain is within 0.0001 dB of the bench's 62.408 dB.

The stand-ins put each figure on the right side of its row's limit: CMRR of 79.9 and 80.1 dB, PSRR of 69.9 and 70.1 dB, slew rates of 9.9 and 10.1 V/us on either edge and either edge the slower, and margins of 49 and 51 mV on either side, for both searches. A stand-in whose gain follows the output's level narrows only the buffer's margins. The cmr bench prints no margin at a loop gain of -0.1 dB at vcm (an undriven output read -22 dB and once passed both rows) and reads one at +0.1 dB, and it fails a search of 41 steps and completes one of 40.

## Against earlier figures

A review of the first cut measured CMRR of 69.6 to 79.5 dB and PSRR of 70.7 to 84.7 dB over the 9 points after extraction, with a series common-mode source, 1 V of ripple on vdd and a 0.2 V step. Our benches on the first cut's schematic (`tests/cases/first_cut_sizes.toml`) read 69.8 to 79.7 dB and 70.8 to 84.7 dB, within 0.3 dB of the review at both ends of each range. The sized block differs from the first cut, so its own figures above differ by more.

For slew the same review gave at least 17.3 V/us. Our bench on the first cut's schematic reads 11.7 to 19.3 V/us, lowest at 125 degC (11.7 to 12.5 V/us), so the two differ by more than 20 % there. The review did not write down how it read the rate beyond the step, so we can't say which part of the edge it took.

The review of the first cut also found the loop gain of the buffer 2 dB down at vcm 0.25 V at ff and 125 degC. On the first cut's schematic the cmr bench puts the buffer's 1 dB point 32.6 mV below vcm there, at 0.267 V, which agrees. The review of the sized block read 63.5 dB of CMRR at ff and 125 degC and 80 to 96 dB at ss. The cmrr bench reads 63.2 dB and 79.8 to 98.6 dB.

## Against the sizing's predictions

| Figure | Predicted, worst (`doc/miller_ota/sizing.md`) | Bench, worst | Largest difference at one point |
|---|---|---|---|
| CMRR (dB) | 72.8 at ss, 125 degC | 63.2 at ff, 125 degC | 26.6 dB at tt, -40 degC (77.5 predicted, 104.1 read) |
| PSRR (dB) | 77.1 at ss, -40 degC | 77.6 at ss, -40 degC | 0.5 dB |
| Slew rate (V/us) | 8.9 at ss, -40 degC | 8.08 at ff, 125 degC | 9.0 V/us at ss, -40 degC (8.9 predicted, 17.9 read) |

The PSRR prediction holds within 0.5 dB everywhere. The CMRR prediction barely moves with temperature while the bench falls by 35 to 40 dB, and the sizing's worst corner is ss where the bench's is ff. The slew prediction is the tail current over Cc. Both misses are open as `suwen:rejection_prediction` (review of the sized block, D2).

## Slew rate of a small step

The pair is large (184 um2 of gate per device), and its gate and well capacitance hang on the tail node. A 1 ns input edge pushes charge through that capacitance into the tail, and the burst of current that follows moves the output faster than the tail current over Cc would. On the schematic at tt and 27 degC the tail current over Cc is about 10 V/us, while the bench reads 15.8 V/us on the rising edge and 14.3 V/us on the falling one. On a 0.3 V to 0.8 V step the output passes 0.55 V at 7.87 V/us rising and 9.22 V/us falling, in the steady part of each edge, which is the current-limited slew. We take the rising edge to be the slower one because the tail node must rise with the output there and takes part of the tail current.

So the bench's figure depends on the input edge as well as on the block. The table gives both edges (rising and falling, V/us) on the schematic with the bench's 1 ns input edges and with 10 ns edges, each edge read from its end. With 10 ns edges the slower edge misses 10 V/us at every point.

| Input edge | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C | ff -40 C | ff 27 C | ff 125 C |
|---|---|---|---|---|---|---|---|---|---|
| 1 ns | 19.90, 19.78 | 15.82, 14.34 | 10.53, 9.10 | 20.33, 20.94 | 16.20, 15.24 | 10.85, 9.57 | 19.49, 18.59 | 15.51, 13.50 | 10.25, 8.80 |
| 10 ns | 10.45, 9.66 | 10.55, 9.39 | 9.33, 8.12 | 9.78, 9.19 | 10.09, 9.12 | 9.10, 8.02 | 11.31, 10.30 | 11.19, 9.84 | 9.63, 8.36 |

The bench steps by at most 0.1 ns. With 1 ns steps it read the largest rate up to 8 % low, and 0.1 ns reads within 0.2 % of 0.05 ns. The slew_rate row stays open in `signoff/pending` with the bench's worst figure, and the comparison with the tail current over Cc is a listed miss in `tests/test_slew_cmr_benches.py`.

## Common-mode margins against VSD minus VDsat

The first-cut probe (`python -m suwen.studies.first_cut`, run here on the committed record with its output kept out of the repository) reads the pair's and the tail's VSD minus VDsat on the schematic at vcm 0.3 V.

| Point | Pair VSD - VDsat (mV) | Below, held (mV) | Below, buffer (mV) | Tail VSD - VDsat (mV) | Above, held (mV) | Above, buffer (mV) |
|---|---|---|---|---|---|---|
| tt, 27 degC | 169 | 69.1 | 40.1 | 369 | 626 | 631 |
| ss, 27 degC | 173 | 68.8 | 40.5 | 201 | 453 | 475 |
| ss, 125 degC | 95 | 33.5 | 18.4 | 236 | 536 | 509 |
| ff, 125 degC | 76 | 30.3 | 17.6 | 579 | 888 | 787 |

The margins are from the cmr bench on the same schematic. The pair loses 1 dB of loop gain while it still has 70 to 100 mV above VDsat, because its output resistance falls well before the edge of saturation. So holding VSD 50 mV above VDsat, as the sizing does, leaves the margin below vcm short when hot. In the buffer the second stage's headroom takes a further 13 to 29 mV.

Above vcm the tail leaves saturation long before the loop gain at 1 Hz drops 1 dB. That gain is gm times the output resistance in each stage, which barely changes with the current, so it holds while the tail starves. A run made during the review of the benches (the cmr search on the schematic with a 0 V source in M5's drain, not kept in the repository) read the tail at 3.16 uA of its 40.14 uA at the upper edge at tt and 27 degC, with the unity-gain frequency at 1.85 MHz against 19.1 MHz at vcm. The margins above therefore overstate the range in which the block keeps its bandwidth and its CMRR, and they are open as `suwen:cmr_tail` until rows of UGBW and phase margin at the ends of the operating range hold them.

## Open points

- `miller_ota:spec:range_cm_below` and `miller_ota:spec:range_buffer_below`: 29.9 and 17.3 mV at ff and 125 degC against 50 mV. The sizing must hold the pair's and M6's headroom at the low end of the range.
- `suwen:cmr_tail`: the margins above are read on a gain that holds while the tail starves.
- `suwen:cmrr_1k`, `suwen:cmrr_1k_mismatch` and `suwen:slew_rate`: the stretch rows missed above.
- `suwen:rejection_prediction`: the engine's CMRR and slew predictions against the benches.
