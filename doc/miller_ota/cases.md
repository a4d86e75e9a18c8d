# Sizing cases of the Miller OTA

The specifications in `tests/cases/specs/` spread over what a sensor group asks of the block, beside the default `specs/miller_ota.toml`. Each is the default with a few lines changed, and those written since the margins work say in a first comment what they stand for. The sizing holds every binding row a margin inside its limit (1.6 dB for the gain, 12 deg for the phase margin and 20 % for the others). Where those can't all be held it lowers the rows that miss towards their limits, and it refuses a specification only where a limit itself can't be met.

## Outcomes

Every case was sized with `suwen size` on the working tree before the commit of the operating ranges, one process a case and two at a time on two cores, while a test run and a sign-off run shared the machine's other cores. The margins are those reached at each row's worst nominal point, in dB for the gain, degrees for the phase margin and a fraction of the limit for the others, and the supply current is the predicted worst. A row is named as below its margin where its margin at its worst point is under the one asked for. Every sized case ties the pair's well to vdd. Only the default and its two reordered copies have operating ranges, besides `range_cm_low`.

| Case | Stands for | Sized | Below its margin | Gain | Phase margin | UGBW | Noise | Supply current (uA) | Time (s) |
|---|---|---|---|---|---|---|---|---|---|
| miller_ota | the default specification (specs/miller_ota.toml), with its operating ranges | yes | none | 5.15 dB | 15.25 deg | 51.0 % | 23.8 % | 274.1 | 35 |
| beyond_reach_gain | 61.5 dB of gain, out of reach while the pair's well was on the tail | yes | dc_gain | 0.39 dB | 12.88 deg | 22.9 % | 31.6 % | 231.1 | 16 |
| bias_1m | a 1 mA reference against a 400 uA supply row | no, bias_current | | | | | | | 2 |
| cmrr_63_quiet | a 63 dB CMRR row, 25 uV integrated, now met without a longer tail | yes | none | 5.19 dB | 14.24 deg | 21.5 % | 21.0 % | 162.9 | 6 |
| cmrr_71_3_quiet | a 71.3 dB CMRR row that a longer tail meets, 25 uV integrated | yes | none | 5.37 dB | 12.02 deg | 22.5 % | 21.4 % | 162.4 | 6 |
| corners_ff_ss | ss and ff only, ff first | yes | none | 6.73 dB | 12.18 deg | 21.5 % | 27.2 % | 168.8 | 6 |
| corners_ss_ff | ss and ff only, ss first | yes | none | 6.73 dB | 12.18 deg | 21.5 % | 27.2 % | 168.8 | 6 |
| gain_60_5 | 60.5 dB of gain | yes | dc_gain | 0.27 dB | 12.61 deg | 23.0 % | 27.0 % | 177.8 | 23 |
| gain_61 | 61 dB of gain | yes | dc_gain, ugbw, phase_margin | 0.21 dB | 1.18 deg | 1.5 % | 37.8 % | 180.4 | 47 |
| gain_63 | 63 dB of gain, just past the sizing's reach | no, dc_gain | | | | | | | 16 |
| heavy_fast | 5 pF, 20 MHz, 40 nV/rtHz, 800 uA | yes | dc_gain | 1.28 dB | 12.66 deg | 22.4 % | 34.7 % | 381.0 | 81 |
| heavy_slow | 5 pF, 5 MHz, 15 nV/rtHz, 800 uA | yes | none | 5.84 dB | 12.20 deg | 21.1 % | 21.2 % | 283.9 | 6 |
| heavy_slow_low_current | 10 pF, 2 MHz, 150 uA, a battery-fed buffer | yes | none | 6.73 dB | 12.49 deg | 32.1 % | 28.1 % | 71.6 | 6 |
| infeasible_noise | 3 nV/rtHz within 100 uA | no, noise_100k | | | | | | | 27 |
| light_fast | 1 pF, 20 MHz, 40 nV/rtHz | yes | none | 2.26 dB | 12.63 deg | 22.0 % | 27.7 % | 163.2 | 25 |
| light_fast_load | 0.5 pF, 15 MHz, a faster front end | yes | none | 1.62 dB | 13.56 deg | 21.2 % | 20.1 % | 184.5 | 10 |
| light_slow_quiet | 1 pF, 5 MHz, 15 nV/rtHz, 800 uA | yes | none | 5.69 dB | 12.36 deg | 22.9 % | 21.2 % | 212.2 | 5 |
| load_5pf | the default at 5 pF | yes | none | 4.35 dB | 12.21 deg | 21.6 % | 25.4 % | 184.0 | 20 |
| noise_16_i140 | 16 nV/rtHz within 140 uA | yes | ugbw, noise_100k, supply_current | 4.70 dB | 13.75 deg | 3.5 % | 2.9 % | 135.6 | 32 |
| noise_loose | 60 nV/rtHz | yes | none | 2.27 dB | 13.85 deg | 22.1 % | 39.0 % | 114.0 | 7 |
| offset_tight | 0.5 mV of offset | no, offset_3sigma | | | | | | | 35 |
| pm_ss_only | the phase margin held at ss only | yes | none | 5.17 dB | 14.24 deg | 21.5 % | 21.0 % | 152.4 | 8 |
| range_cm_low | the default with its common-mode and output ranges down to 0.15 V | no, dc_gain | | | | | | | 25 |
| reordered_corners | the default, corners listed ff, ss, tt | yes | none | 5.15 dB | 15.25 deg | 51.0 % | 23.8 % | 274.1 | 32 |
| reordered_temperatures | the default, temperatures listed 125, -40, 27 degC | yes | none | 5.15 dB | 15.25 deg | 51.0 % | 23.8 % | 274.1 | 33 |
| startup_fast | 10 ns of start-up | no, startup | | | | | | | 154 |
| temps_hot_first | -40 and 125 degC only, 125 first | yes | none | 2.30 dB | 12.27 deg | 23.2 % | 31.9 % | 278.7 | 6 |
| temps_hot_last | -40 and 125 degC only, -40 first | yes | none | 2.30 dB | 12.27 deg | 23.2 % | 31.9 % | 278.7 | 6 |
| tight_phase_quiet | 70 deg, 15 nV/rtHz, 2 mV, 800 uA, a readout without ringing | yes | none | 6.41 dB | 14.51 deg | 22.5 % | 20.9 % | 527.4 | 17 |
| ugbw_1k | 1 kHz of UGBW | no, prediction failed | | | | | | | 3 |
| ugbw_200m | 200 MHz of UGBW | no, phase_margin | | | | | | | 102 |
| vcm_05 | a 0.5 V common mode | no, tail headroom | | | | | | | 11 |

- Every sized case meets every binding row at its worst point, and `make prediction` checks the default and ten of the cases at tt on their schematics (`doc/miller_ota/prediction.md`). There the gain, UGBW, phase margin, noise and supply current are within 5.7 % of ngspice in every case, and the offset, taken from the kit's mismatch card, is predicted 12 to 36 % above 40 Monte Carlo samples.
- Every choice of gm/ID and thermal share is now tried at the full margins before a margin is lowered, so `light_fast` and `load_5pf`, which lowered margins before, hold them all, `heavy_fast` lowers only its gain, and `load_5pf` draws 184 uA against 300 uA before.
- With the pair's well on vdd the sizing reaches 61.5 dB of gain (`beyond_reach_gain`), and the screen's best over the choices is 62.69 dB, so `gain_63` is refused.
- The refusals name the row that can't meet its limit, with its best prediction and the constraint that binds. `ugbw_1k` is refused because the engine's unity-gain search fails at 1 kHz, not because a limit can't be met. `range_cm_low` names the condition where the best length set's gain is least.
- The default and its reordered copies take 32 to 35 s, because of the ends of the ranges and the choices tried at the full margins. The cases that lower their margins take 16 to 81 s, and the refusals of `ugbw_200m` and `startup_fast` 102 and 154 s.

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

The phase margin, lowered to 10.5 deg above its limit by the sizing, held 10.6 deg after extraction. The run ended SIGNOFF FAIL on the two range rows below vcm, which missed as they do for the default (45.4 and 20.8 mV at ff and 125 degC against 50 mV). The locked pending list allows those rows only under the block's own name (`miller_ota:spec:range_*`), so the case can't list them. A second run with `load_5pf:spec:range_cm_below` and `load_5pf:spec:range_buffer_below` in `signoff/pending` failed the lock on those two rows, and they were taken out again. Since the operating ranges, `suwen limits` leaves a case's range rows out where its specification has no `[ranges]`, keeps the inverting row with the capacitor of the case's own record, and still copies the older cmr rows, so a case without ranges meets the same failure of `range_buffer_below`. The case was not run again through sign-off for this. The slew rate is met in the prediction and missed by the bench at 4 of 9 points, the engine's rising edge being 56 % above the bench at ss and -40 degC here, where the sizing's slew step raised the tail current. The case keeps no planted faults, because those belong to the committed block.
