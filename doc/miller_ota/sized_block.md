# The sized Miller OTA

The block in `design/miller_ota/` is now the one that `suwen size` makes from `specs/miller_ota.toml`. Its sizes, the constraint that set each of them and the prediction of every row at every corner are in `doc/miller_ota/sizing.md`, which `make size` writes and sign-off holds equal to a fresh run. This note gives what the sized block reached at sign-off and sets it beside the hand-sized first cut (`doc/miller_ota/first_cut.md`).

## Design

The pair runs at 20 uA a side with 92 fingers of 2 um at L = 1 um (gm/ID 23 at tt and 27 degC), which the integrated-noise stretch row asked for beyond the 56 fingers of the noise row at 100 kHz. The mirror is 6 fingers of 2.32 um at L = 3 um, the second stage 37 fingers of 2 um at L = 2 um with 141 uA from 55 fingers of M7, and Cc is 3.96 pF (51.3 um square) with Rz of 2.1 kohm. Every finger is between 2 and 2.32 um wide, near the 2 um finger of the gm/ID tables, so the 7 % loss of current per um of a wide finger (`doc/tables.md`) does not apply. The pair's n-well is tied to the tail.

The sizing loop settled in 14 passes with 188 uA and 21.5 uV of integrated noise, and the integrated-noise pass took 6 more to widen the pair. `make bench-size` measured a median of 7.9 s of wall time and 218 MB at ad7500f (`doc/miller_ota/sizing_bench.md`).

## Sign-off

`signoff run signoff/miller_ota.toml` (signoff 1.6c) at commit dea5239 ended SIGNOFF PASS, with DRC, LVS, Magic's RC extraction, every binding row at 3 corners and 3 temperatures, the rebuilt views and all ten planted faults. The table gives the worst figure after extraction beside the worst prediction of the sizing and the first cut's extracted figure.

| Row | Limit | Sized, predicted | Sized, extracted | Where (extracted) | First cut, extracted |
|---|---|---|---|---|---|
| DC gain (dB) | at least 55 | 59.3 | 59.03 | ff, 125 degC | 57.04 |
| UGBW (MHz) | at least 10 | 12.09 | 12.49 | ss, 125 degC | 15.80 |
| Phase margin (deg) | at least 60 | 74.3 | 72.65 | ff, 125 degC | 67.59 |
| Noise at 100 kHz (nV/rtHz) | at most 25 | 18.04 | 18.07 | ss, 125 degC | 17.54 |
| Supply current (uA) | at most 400 | 193.9 | 194.3 | ff, -40 degC | 257.4 |
| Offset (mV) | within 5 | 1.82 (mean + 3.5 sigma) | 1.66 (mean +- 3 sigma of 40) | ff, 125 degC | 1.91 |
| Start-up settling (us) | at most 10 | 0.093 (upper bound) | 0 | every point | 0 |
| Integrated noise (uV) | at most 20 (stretch) | 19.33 | 19.40 | ss, 125 degC | 19.24 |
| Area (um2) | at most 10,000 (stretch) | 5,792 (estimate) | 5,859 | bounding box | 6,603 |

The sized block draws 24 % less current than the first cut and is 744 um2 smaller. The UGBW sits 25 % above its limit after extraction, against 20.9 % predicted. At ff and 125 degC the extracted phase margin is 1.9 deg below the 74.5 deg predicted there.

## Planted faults

| Fault | Row | Predicted by the sizing | Sign-off run at dea5239 |
|---|---|---|---|
| pair W quartered, finger count kept | ugbw | 8.70 MHz at ss, 125 degC, 2 of 9 points fail | 8.86 MHz at ss, 125 degC, 2 of 9 fail |
| pair W quartered, finger count kept | noise_100k | 28.01 nV/rtHz at ss, 125 degC, 3 of 9 fail | 27.88 nV/rtHz at ss, 125 degC, 3 of 9 fail |
| Cc quartered | phase_margin | 17.9 deg at ff, 125 degC, 9 of 9 fail | 17.2 deg at ff, -40 degC, 9 of 9 fail |

Both W/4 entries now fail at more than one point, where the first cut failed the UGBW at one point only. The other seven faults (opened compensation net for LVS and phase margin, Metal5 spacing, symbol pin order, the two engine examples and the PMOS table sources) were caught as before.

## Prediction against ngspice

At tt and 27 degC on the schematic netlist (`make prediction`, `doc/miller_ota/prediction.md`) the sizing's prediction of the default specification is within 1.4 % of ngspice for gain, UGBW, noise and supply current, 2.0 % for the phase margin, and 9.8 % for the offset, which is taken from the kit's mismatch card against 40 Monte Carlo samples. Two of the four other specifications (5 MHz with 1 pF and 15 nV/rtHz, 5 MHz with 5 pF and 15 nV/rtHz) were sized and met every binding row at tt, with errors within 1.3 % except the offset, which the card puts 21 % above the 40 samples. The two 20 MHz specifications were not sized.

## Layout

The cell measures 111.53 by 52.53 um (5,858.7 um2). The left column holds, from the bottom, two rows of M6 under the mirror's one row in a shared ptap ring, the pair's common-centroid array of six rows in its n-well with its guard ring, and the three rows of M8, M5 and M7. Rz stands upright in the channel above the mirror's x track, and Cc fills the right column, which sets the height. The pair keeps its ABBA over BAAB pattern in every pair of rows, and the gate centroids of M1 and M2 coincide at (27.95, 25.72) um, as printed by `make gds`. The layout was drawn again after this run, and `doc/miller_ota/layout.md` gives the present one with its own sign-off figures.

## Open points

- CMRR is predicted at 72.8 dB and the slew rate at 8.9 V/us (ss, -40 degC, with the wcs capacitor) at their worst points, below the 80 dB and 10 V/us stretch rows. The benches written since read 63.2 dB and 8.09 V/us at ff and 125 degC (`doc/miller_ota/benches.md`).
- The 20 MHz specifications fail because the mirror-pole screen leaves four length sets, each 0.07 dB short of the 56.58 dB gain goal, and a 60 nV/rtHz specification is not sized either (review of the sizing, V6).
- M7's current only rises in the sizing loop, so 194 uA is not shown to be the least current that holds the phase margin (review of the sizing, V2).
- The pair's well is tied to the tail. The layout work of a later issue plans an ntap ring on vdd around the pair's well, which must then keep the well's own tie.
- The bias row of M8, M5 and M7 is folded in its given order and is not common-centroid, and the mirror's centroid is neither checked nor printed. The own layout check waits for `suwen:layout_check`.

Each point is a row of `signoff/pending`.
