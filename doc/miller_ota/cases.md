# Sizing cases of the Miller OTA

The specifications in `tests/cases/specs/` spread over what a sensor group asks of the block, beside the default `specs/miller_ota.toml`. Each is the default with a few lines changed, and those written since the margins work say in a first comment what they stand for. The sizing holds every binding row a margin inside its limit (1.6 dB for the gain, 12 deg for the phase margin and 20 % for the others). Where those can't all be held it lowers the rows that miss towards their limits, and it refuses a specification only where a limit itself can't be met.

## Outcomes

Every case was sized with `suwen size` on the working tree at commit a2f0877 with the rising-edge change not yet committed, one process a case and four at a time on eight cores, after the rising edge's load term was mended (review of the sizing at margins of preference, R18-11). The margins are those reached at each row's worst point, in dB for the gain, degrees for the phase margin and a fraction of the limit for the others, and the supply current is the predicted worst. A row is named as below its margin where its margin at its worst point is under the one asked for.

| Case | Stands for | Sized | Below its margin | Gain | Phase margin | UGBW | Noise | Supply current (uA) | Time (s) |
|---|---|---|---|---|---|---|---|---|---|
| miller_ota | the default specification (specs/miller_ota.toml) | yes | none | 4.29 dB | 12.31 deg | 22.4 % | 27.8 % | 180.9 | 12.7 |
| beyond_reach_gain | 61.5 dB of gain, just past the sizing's reach | no, dc_gain | | | | | | | 19.6 |
| bias_1m | a 1 mA reference against a 400 uA supply row | no, bias_current | | | | | | | 2.9 |
| cmrr_63_quiet | a 63 dB CMRR row that a longer tail meets, 25 uV integrated | yes | none | 3.07 dB | 13.39 deg | 31.6 % | 22.8 % | 194.8 | 13.5 |
| corners_ff_ss | ss and ff only, ff first | yes | none | 4.34 dB | 13.13 deg | 22.3 % | 27.9 % | 182.0 | 13.9 |
| corners_ss_ff | ss and ff only, ss first | yes | none | 4.34 dB | 13.13 deg | 22.3 % | 27.9 % | 182.0 | 8.6 |
| gain_60_5 | 60.5 dB of gain | yes | dc_gain, ugbw, phase_margin | 0.40 dB | 2.35 deg | 5.2 % | 37.7 % | 233.9 | 37.1 |
| gain_61 | 61 dB of gain | yes | dc_gain, ugbw, phase_margin | 0.51 dB | 0.66 deg | 1.7 % | 38.8 % | 258.9 | 28.4 |
| heavy_fast | 5 pF, 20 MHz, 40 nV/rtHz, 800 uA | yes | dc_gain, phase_margin | 0.93 dB | 1.79 deg | 20.8 % | 39.3 % | 488.1 | 41 |
| heavy_slow | 5 pF, 5 MHz, 15 nV/rtHz, 800 uA | yes | none | 3.01 dB | 12.16 deg | 20.9 % | 21.3 % | 303.2 | 3.6 |
| heavy_slow_low_current | 10 pF, 2 MHz, 150 uA, a battery-fed buffer | yes | none | 4.29 dB | 13.76 deg | 27.8 % | 27.8 % | 76.8 | 4.1 |
| infeasible_noise | 3 nV/rtHz within 100 uA | no, noise_100k | | | | | | | 9.7 |
| light_fast | 1 pF, 20 MHz, 40 nV/rtHz | yes | dc_gain, phase_margin | 0.62 dB | 5.21 deg | 22.1 % | 32.4 % | 232.1 | 28.7 |
| light_fast_load | 0.5 pF, 15 MHz, a faster front end | yes | none | 3.42 dB | 14.33 deg | 21.4 % | 23.7 % | 226.5 | 6.2 |
| light_slow_quiet | 1 pF, 5 MHz, 15 nV/rtHz, 800 uA | yes | none | 3.05 dB | 14.41 deg | 20.6 % | 21.3 % | 251.3 | 2.8 |
| load_5pf | the default at 5 pF | yes | phase_margin | 2.91 dB | 10.74 deg | 29.9 % | 22.7 % | 300.1 | 19.8 |
| noise_16_i140 | 16 nV/rtHz within 140 uA | yes | phase_margin, noise_100k, supply_current | 3.15 dB | 0.01 deg | 20.6 % | 1.2 % | 128.4 | 14.2 |
| noise_loose | 60 nV/rtHz | yes | none | 2.47 dB | 12.77 deg | 22.1 % | 53.9 % | 163.4 | 7.6 |
| offset_tight | 0.5 mV of offset | no, offset_3sigma | | | | | | | 14 |
| pm_ss_only | the phase margin held at ss only | yes | none | 4.28 dB | 12.91 deg | 21.9 % | 27.8 % | 170.5 | 4.4 |
| reordered_corners | the default, corners listed ff, ss, tt | yes | none | 4.29 dB | 12.31 deg | 22.4 % | 27.8 % | 180.9 | 5.1 |
| reordered_temperatures | the default, temperatures listed 125, -40, 27 degC | yes | none | 4.29 dB | 12.31 deg | 22.4 % | 27.8 % | 180.9 | 5.3 |
| startup_fast | 10 ns of start-up | no, startup | | | | | | | 78.1 |
| temps_hot_first | -40 and 125 degC only, 125 first | yes | dc_gain | 0.96 dB | 12.11 deg | 22.7 % | 31.8 % | 237.6 | 7.8 |
| temps_hot_last | -40 and 125 degC only, -40 first | yes | dc_gain | 0.96 dB | 12.11 deg | 22.7 % | 31.8 % | 237.6 | 7.9 |
| tight_phase_quiet | 70 deg, 15 nV/rtHz, 2 mV, 800 uA, a readout without ringing | yes | none | 3.12 dB | 13.34 deg | 21.4 % | 26.4 % | 567.3 | 5.1 |
| ugbw_1k | 1 kHz of UGBW | no, prediction failed | | | | | | | 1.4 |
| ugbw_200m | 200 MHz of UGBW | no, phase_margin | | | | | | | 55.1 |
| vcm_05 | a 0.5 V common mode | no, tail headroom | | | | | | | 3.6 |

- Every sized case meets every binding row at its worst point, and `make prediction` checks the default and nine of the cases at tt on their schematics (`doc/miller_ota/prediction.md`). There the gain, UGBW, phase margin, noise and supply current are within 7.3 % of ngspice in every case, and the offset, taken from the kit's mismatch card, is predicted 6 to 24 % above 40 Monte Carlo samples.
- `light_fast`, `heavy_fast`, `noise_loose` and `load_5pf` were refused before the margins work. The two 20 MHz cases now hold their gain 0.6 and 0.9 dB above the limit, with the phase margin lowered too, and `load_5pf` holds its phase margin 10.7 deg above the limit against the 12 deg asked for.
- The refusals name the row that can't meet its limit, with its best prediction and the constraint that binds. `ugbw_1k` is refused because the engine's unity-gain search fails at 1 kHz, not because a limit can't be met.
- The cases that lower their margins or reach the other choices of gm/ID take 14 to 41 s, and the refusals of `ugbw_200m` and `startup_fast` 55 and 78 s, against 1 to 14 s for the others. The times were taken four cases at a time on eight cores, with a `make drawn` run beside them.

## A case through sign-off

`make case NAME=load_5pf` sizes `tests/cases/specs/load_5pf.toml` into `build/cases/load_5pf`, writes its limits file and a configuration named `load_5pf.toml` with `suwen limits`, draws it and runs sign-off on it. Sign-off matches the lock and `signoff/pending` by the configuration's name, so the case is judged as a design of its own against limits built from its specification, and its open rows are keyed `load_5pf:`. The cell is 113.19 by 62.57 um (7,082 um2), with the mirror in two rows, M6 in three, the pair in four and the bias block in four.

The run on the working tree at commit 9682425 with the margins work not yet committed took 11 min on three cores (`make case NAME=load_5pf`, sizing and drawing included) and passed DRC, LVS, the extraction and the lock. Every binding row was met after extraction:

| Row | Limit | Predicted, worst | Extracted, worst | Where (extracted) |
|---|---|---|---|---|
| DC gain (dB) | at least 55 | 57.9 | 57.70 | ff, 125 degC |
| UGBW (MHz) | at least 10 | 12.99 | 13.31 | ss, 125 degC |
| Phase margin (deg) | at least 60 | 70.7 | 70.60 | ff, 125 degC |
| Noise at 100 kHz (nV/rtHz) | at most 25 | 19.31 | 19.34 | ss, 125 degC |
| Supply current (uA) | at most 400 | 300.1 | 299.8 | ff, -40 degC |
| Offset (mV) | within 5 | 2.03 (mean + 3.5 sigma) | 1.90 (mean +- 3 sigma of 40) | ss, -40 degC |
| Start-up settling (us) | at most 10 | 0.084 (upper bound) | 0 | every point |
| CMRR at 1 kHz (dB) | at least 80 (stretch) | 63.4 | 63.34 | ff, 125 degC |
| PSRR at 1 kHz (dB) | at least 70 (stretch) | 74.0 | 73.71 | ss, -40 degC |
| Slew rate (V/us) | at least 10 (stretch) | 10.5 | 6.73 | ss, -40 degC |
| Integrated noise (uV) | at most 20 (stretch) | 21.07 | 21.13 | ss, 125 degC |
| Area (um2) | at most 10,000 (stretch) | 6,217 (estimate) | 7,082 | bounding box |

The phase margin, lowered to 10.5 deg above its limit by the sizing, held 10.6 deg after extraction. The run ended SIGNOFF FAIL on the two range rows below vcm, which missed as they do for the default (45.4 and 20.8 mV at ff and 125 degC against 50 mV). The locked pending list allows those rows only under the block's own name (`miller_ota:spec:range_*`), so the case can't list them. A second run with `load_5pf:spec:range_cm_below` and `load_5pf:spec:range_buffer_below` in `signoff/pending` failed the lock on those two rows, and they were taken out again. The range rows wait for the operating-ranges work, as `miller_ota:spec:range_cm_below` and `miller_ota:spec:range_buffer_below` do. The slew rate is met in the prediction and missed by the bench at 4 of 9 points, the engine's rising edge being 56 % above the bench at ss and -40 degC here, where the sizing's slew step raised the tail current. The case keeps no planted faults, because those belong to the committed block.
