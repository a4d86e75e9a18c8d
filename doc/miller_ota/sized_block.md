# The sized Miller OTA

The block in `design/miller_ota/` is the one that `suwen size` makes from `specs/miller_ota.toml`, operating ranges included. Its sizes, the constraint that set each of them and the prediction of every row at every corner and at every end of every range are in `doc/miller_ota/sizing.md`, which `make size` writes and sign-off holds equal to a fresh run. This note gives what the sized block reached at sign-off and what the ranges changed.

## Design

The pair runs at 21 uA a side with 76 fingers of 1.96 um at L = 0.7 um (gm/ID 23.7 at tt and 27 degC), and its n-well is tied to vdd. The mirror is 8 fingers of 1.84 um at L = 3 um, the second stage 57 fingers of 2 um at L = 2 um with 218 uA from 85 fingers of M7, and the bias devices are at L = 1 um. Cc is 3.41 pF (47.6 um square) with Rz of 1.8 kohm. The supply current is 274 uA at its worst point (ff, -40 degC), against 181 uA for the block sized before the ranges.

The ranges set most of this:

- The well on vdd raises the pair's VSG by the body effect, which gives the pair the VSD that it lacks at vcm 0.25 V when hot. With the well on the tail the block of the time read 54.8 dB of gain there at ff and 125 degC, against 58.0 dB with the well on vdd. The sizing screens every length set with both ties and keeps the cheaper that settles.
- The first choice of gm/ID (17 for the pair) held the ranges only with the phase margin lowered to 3 deg and 347 uA. The sizing now tries every choice at the full margins before lowering any, and a pair at gm/ID 21 holds them all.
- The 4 pF end of the load range and the 12 uA end of the bias range set M7's current for the phase margin, and the 8 uA end sets Cc for the UGBW.
- The slew-rate step then raised the supply current from 243 to 274 uA by the tail's current, within the 20 % that the stretch steps may add, for a slew rate that the bench does not reach (see below).
- Sized with gm/ID 21 as its first choice, the same specification settles at 192 uA with other lengths. The search reached gm/ID 21 after the first choice had failed, and the ends of the ranges that its passes had found stayed among the loop's points, where an end whose gain rests on M7's current can fail a length set in its first pass. The difference is open as `suwen:sizing_path`.

Each end of a range is sized to half of each row's margin (0.8 dB of gain, 6 deg of phase margin and 10 % on the others), because it already stacks the range's extreme on the corner and temperature. The nominal points keep the whole margins, and every margin asked for is held.

## Sign-off

`signoff run signoff/miller_ota.toml` (signoff 1.6c) on the working tree before this landing's commit, in a copy of the project on four cores, passed DRC, LVS, Magic's RC extraction and the rebuilt views. The binding rows and every range row were met at 3 corners and 3 temperatures, and `range_buffer_below` failed as it is listed in `signoff/pending`. Three planted faults failed in that run. Two layout patches no longer applied to the changed generator and were made again, and the quartered pair's UGBW stays inside its row (below). `.ci/run` on a clean clone of commit c93b76c then ended `SIGNOFF OPEN` with the same figures: the spec check open on `range_buffer_below`, and 11 of 12 planted faults caught, the quartered pair's UGBW open as listed.

Every figure here is read with inp driven directly by a source, as every bench drives it. In the buffer a resistance in series with inp reaches the loop through the pair's gate capacitance, where tens of kOhm can take the phase margin at the 4 pF end under 60 deg and a larger resistance the UGBW under 10 MHz at ss and 125 degC, so the figures hold for a low-impedance source.

| Row | Limit | Predicted, worst | Extracted, worst | Where (extracted) |
|---|---|---|---|---|
| DC gain (dB) | at least 55 | 60.15 | 60.04 | ff, 125 degC |
| UGBW (MHz) | at least 10 | 15.10 | 15.23 | ss, 125 degC |
| Phase margin (deg) | at least 60 | 75.25 | 72.91 | ff, 125 degC |
| Noise at 100 kHz (nV/rtHz) | at most 25 | 19.05 | 19.07 | ss, 125 degC |
| Supply current (uA) | at most 400 | 274.0 | 274.0 | ff, -40 degC |
| Offset (mV) | within 5 | 1.96 (mean + 3.5 sigma) | 1.56 (mean +- 3 sigma of 40) | ss, -40 degC |
| Start-up settling (us) | at most 10 | 0.077 (upper bound) | 0 | every point |

### Operating ranges

Each range row holds at both ends of its range at every corner and temperature, on the extracted netlist. The prediction is the sizing's worst over the same points.

| Row | Ends | Limit | Predicted, worst | Extracted, worst | Where (extracted) |
|---|---|---|---|---|---|
| range_gain_cm | vcm 0.25 and 0.45 V | at least 55 dB | 57.4 | 57.24 | ss, 125 degC, vcm 0.25 V |
| range_ugbw_cm | vcm 0.25 and 0.45 V | at least 10 MHz | 14.71 | 14.77 | ss, 125 degC, vcm 0.25 V |
| range_pm_cm | vcm 0.25 and 0.45 V | at least 60 deg | 75.1 | 72.76 | ff, 125 degC, vcm 0.45 V |
| range_gain_output_low | output held at 0.25 V | at least 55 dB | 57.9 | 57.76 | ff, 125 degC |
| range_gain_output_high | output held 0.25 V below vdd | at least 55 dB | 58.4 | 57.92 | ff, 125 degC |
| range_ugbw_load | 0.5 and 4 pF | at least 10 MHz | 14.77 | 14.85 | ss, 125 degC, 4 pF |
| range_pm_load | 0.5 and 4 pF | at least 60 deg | 66.1 | 64.71 | ff, 125 degC, 4 pF |
| range_gain_bias | 8 and 12 uA | at least 55 dB | 59.5 | 59.57 | ss, 125 degC, 12 uA |
| range_ugbw_bias | 8 and 12 uA | at least 10 MHz | 12.40 | 12.27 | ss, 125 degC, 8 uA |
| range_pm_bias | 8 and 12 uA | at least 60 deg | 67.5 | 71.34 | ff, 125 degC, 8 uA |
| range_noise_bias | 8 and 12 uA | at most 25 nV/rtHz | 19.97 | 19.97 | ss, 125 degC, 8 uA |
| range_pm_inverting | gain of -1, 100 kOhm, cf 0.53 pF | at least 60 deg | | 81.06 | ff, 125 degC |

The gain with the output held is read with 1 MOhm resistors (`doc/miller_ota/benches.md`). The phase margin at the load's 4 pF end is the tightest range row, 4.7 deg above its limit after extraction and 1.4 deg below the prediction. The sizing predicts the 12 uA end as the worst for the phase margin (67.5 deg at ff and -40 degC), where sign-off reads 71.3 deg at its worst point of the bias range.

### Stretch rows

| Row | Limit | Extracted, worst | Where | Points missed |
|---|---|---|---|---|
| CMRR at 1 kHz (dB) | at least 80 | 71.39 | ff, 125 degC | 6 of 9 |
| CMRR at 1 kHz at the ends of the common mode (dB) | at least 80 | 63.92 | ss, 27 degC, vcm 0.45 V | 13 of 18 |
| PSRR at 1 kHz (dB) | at least 70 | 75.61 | ss, -40 degC | none |
| Slew rate (V/us) | at least 10 | 6.91 | ss, -40 degC | 6 of 9 |
| Integrated noise (uV) | at most 20 | 20.88 | ss, 125 degC | 2 of 9 |
| Area (um2) | at most 10,000 | 6,412 | bounding box | none |

The slew bench steps the buffer's input from vcm to vcm + 0.4 V, past the high end of the common-mode range. There the tail, with the well on vdd, runs out of headroom at ss and 1.08 V, so the rising edge reads 6.9 to 8.1 V/us at ss and 9.5 to 9.6 V/us at tt, while the sizing predicts 10.3 V/us and more at every point (`doc/miller_ota/rejection.md`). At the high end of the common mode the tail leaves saturation at ss, which takes the CMRR there to 64 dB.

## Planted faults

| Fault | Row | Predicted by the sizing | Sign-off run |
|---|---|---|---|
| pair W quartered, finger count kept | ugbw | 0 of 9 points fail (10.77 MHz at ss, 125 degC) | 10.72 MHz at ss, 125 degC, none fail |
| pair W quartered, finger count kept | range_ugbw_bias | | 9.30 MHz at ss, 125 degC and 8 uA on the schematic |
| pair W quartered, finger count kept | noise_100k | 6 of 9 points fail | 32.06 nV/rtHz at ss, 125 degC |
| Cc quartered | phase_margin | 9 of 9 points fail | 20.0 deg at ff, -40 degC |

The block sized for the bias range holds its UGBW 52 % above the limit at the nominal points, so the quartered pair no longer fails the ugbw row, which stays open as `miller_ota:faults:pair_w_quarter_ugbw`. The same fault fails the UGBW at the 8 uA end, and the fault `pair_w_quarter_ugbw_bias` holds that row. The other faults (opened compensation net for LVS and phase margin, symbol pin order, the two engine examples and the PMOS table sources) were caught. The Metal5 spacing and guard-ring patches were made again against the changed layout generator, and each was checked by hand in a copy: DRC fails M5.b and the layout check finds no closed ptap ring round the mirror.

## Prediction against ngspice

At tt and 27 degC on the schematic netlist (`make prediction`, `doc/miller_ota/prediction.md`) the sizing's prediction of the default specification is within 2 % of ngspice for gain, UGBW, phase margin, noise and supply current. The offset, taken from the kit's mismatch card, is predicted 21 % above 40 Monte Carlo samples.

## Layout

The cell measures 108.08 by 59.33 um (6,412 um2). The pair's n-well on vdd is joined to the bias rows' ring by jumpers that start at the pair's own ring, and a long Rz lifts the bias rows off the pair's frame (`doc/miller_ota/layout.md`).

## Open points

- `range_buffer_below`, the older row of a 1 dB fall within 50 mV of vcm in the buffer, misses at 27 and 125 degC (23.9 mV at its worst), while the range rows hold 57.2 dB at vcm 0.25 V.
- The quartered pair's UGBW stays inside the ugbw row.
- CMRR misses 80 dB at 6 of 9 points and at 13 of 18 ends of the common mode, the slew rate misses at tt and ss, and the integrated noise at tt and ss at 125 degC.
- The engine's slew rate is 20 to 49 % above the bench at every point.
- The sizing takes 32.7 s against its 10 s budget.

Each point is a row of `signoff/pending`.
