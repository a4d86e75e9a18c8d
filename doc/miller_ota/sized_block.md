# The sized Miller OTA

The block in `design/miller_ota/` is now the one that `suwen size` makes from `specs/miller_ota.toml`. Its sizes, the constraint that set each of them and the prediction of every row at every corner are in `doc/miller_ota/sizing.md`, which `make size` writes and sign-off holds equal to a fresh run. This note gives what the sized block reached at sign-off and sets it beside the hand-sized first cut (`doc/miller_ota/first_cut.md`).

## Design

The pair runs at 20 uA a side with 92 fingers of 2 um at L = 1 um (gm/ID 23 at tt and 27 degC), which the integrated-noise stretch row asked for beyond the 56 fingers of the noise row at 100 kHz. The mirror is 6 fingers of 2.32 um at L = 3 um, the second stage 34 fingers of 2 um at L = 2 um with 128 uA from 50 fingers of M7, and Cc is 3.96 pF (51.3 um square) with Rz of 2.3 kohm. Every finger is between 2 and 2.32 um wide, near the 2 um finger of the gm/ID tables, so the 7 % loss of current per um of a wide finger (`doc/tables.md`) does not apply. The pair's n-well is tied to the tail.

The default specification is sized at every margin asked for (1.6 dB of gain, 12 deg of phase margin and 20 % on the other rows). The loop raised M7 until the phase margin held its goal, and M7 was then lowered by bisection on its fingers to the fewest that hold every binding row's goal, which took it from 55 to 50 fingers and the supply current from 194 to 181 uA. The slew-rate step would have raised the tail current with Cc held, but at 292 uA against the 188 uA that the binding rows needed, past the 20 % that the stretch steps may add, so it was dropped and the slew row stays open.

## Sign-off

`signoff run signoff/miller_ota.toml` (signoff 1.6c) on commit 9682425 with this work's changes not yet committed ended SIGNOFF OPEN, with DRC, LVS, Magic's RC extraction, the rebuilt views and all eleven planted faults passing, and the binding rows met at 3 corners and 3 temperatures. Only the two range rows `range_cm_below` and `range_buffer_below` failed, as before, and both are open in `signoff/pending`. The table gives the worst figure after extraction beside the worst prediction of the sizing and the first cut's extracted figure.

| Row | Limit | Sized, predicted | Sized, extracted | Where (extracted) | First cut, extracted |
|---|---|---|---|---|---|
| DC gain (dB) | at least 55 | 59.3 | 59.06 | ff, 125 degC | 57.04 |
| UGBW (MHz) | at least 10 | 12.24 | 12.76 | ss, 125 degC | 15.80 |
| Phase margin (deg) | at least 60 | 72.3 | 72.06 | ff, 125 degC | 67.59 |
| Noise at 100 kHz (nV/rtHz) | at most 25 | 18.04 | 18.07 | ss, 125 degC | 17.54 |
| Supply current (uA) | at most 400 | 180.9 | 180.8 | ff, -40 degC | 257.4 |
| Offset (mV) | within 5 | 1.84 (mean + 3.5 sigma) | 1.73 (mean +- 3 sigma of 40) | ss, -40 degC | 1.91 |
| Start-up settling (us) | at most 10 | 0.098 (upper bound) | 0 | every point | 0 |
| CMRR at 1 kHz (dB) | at least 80 (stretch) | 62.0 | 62.22 | ff, 125 degC | |
| PSRR at 1 kHz (dB) | at least 70 (stretch) | 78.2 | 77.59 | ss, -40 degC | |
| Slew rate (V/us) | at least 10 (stretch) | 7.8 | 6.08 | ss, -40 degC | |
| Integrated noise (uV) | at most 20 (stretch) | 19.33 | 19.40 | ss, 125 degC | 19.24 |
| Area (um2) | at most 10,000 (stretch) | 5,754 (estimate) | 6,578 | bounding box | 6,603 |

The sized block draws 30 % less current than the first cut. The predicted phase margin sits 0.3 deg above its 72 deg goal, and the extracted one 0.3 deg below the prediction. The slew rate is read by the bench as the mean rate from 25 to 75 % of a 0.4 V step (`doc/miller_ota/benches.md`), and the engine's CMRR, PSRR and slew predictions at every point are in `doc/miller_ota/rejection.md`.

## Planted faults

| Fault | Row | Predicted by the sizing | Sign-off run |
|---|---|---|---|
| pair W quartered, finger count kept | ugbw | 2 of 9 points fail | 8.99 MHz at ss, 125 degC, 2 of 9 fail |
| pair W quartered, finger count kept | noise_100k | 3 of 9 points fail | 27.88 nV/rtHz at ss, 125 degC, 3 of 9 fail |
| Cc quartered | phase_margin | 9 of 9 points fail | 15.5 deg at ff, -40 degC, 9 of 9 fail |

The other eight faults (opened compensation net for LVS and phase margin, Metal5 spacing, symbol pin order, the guard ring, the two engine examples and the PMOS table sources) were caught as before.

## Prediction against ngspice

At tt and 27 degC on the schematic netlist (`make prediction`, `doc/miller_ota/prediction.md`) the sizing's prediction of the default specification is within 1.4 % of ngspice for gain, UGBW, noise and supply current, 2.2 % for the phase margin, and 10.4 % for the offset, which is taken from the kit's mismatch card against 40 Monte Carlo samples. The same note gives every other case with the margins it reached, its supply current and its errors.

## Layout

The cell measures 114.34 by 57.53 um (6,578 um2). The left column holds, from the bottom, two rows of M6 under the mirror's one row in a shared ptap ring, the pair's common-centroid array of six rows in its n-well with its guard ring, and two rows of M8, M5 and M7. Rz stands upright in the channel above the mirror's x track, and Cc fills the right column. The pair keeps its ABBA over BAAB pattern in every pair of rows, and the gate centroids of M1 and M2 coincide at (29.25, 30.01) um, as printed by `make gds`. The bias block of 79 fingers folds into two rows only with cut points that end the rows on vdd, which `doc/miller_ota/layout.md` describes.

## Open points

- CMRR misses 80 dB at 4 of 9 points, worst 62.2 dB at ff and 125 degC, where the drain voltages of M1 and M2 part and their output conductances no longer cancel. No bias length raises the prediction there by the 3 dB that the tail-length step asks for.
- The slew rate misses 10 V/us at every point, and the sizing's slew step costs more current than the stretch steps may add.
- The engine's CMRR is up to 25 dB below the bench at the cold and ss points, and its slew rate up to 28.5 % above the bench at ss and -40 degC.
- The pair's well is tied to the tail. The layout work of a later issue plans an ntap ring on vdd around the pair's well, which must then keep the well's own tie.
- The bias row of M8, M5 and M7 is folded in its given order and is not common-centroid, and the mirror's centroid is neither checked nor printed.

Each point is a row of `signoff/pending`.
