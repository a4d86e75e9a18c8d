# Device tables

Suwen sizes from its own gm/ID tables of `sg13_lv_nmos` and `sg13_lv_pmos`, swept by ngspice on the kit's PSP models. `make tables` (or `suwen tables`) builds one table a corner under `build/tables/`, and `suwen lookup` reads a device's bias and figures from them:

    suwen lookup pmos --corner tt --temp 27 --gm-id 13 --length 0.5 --vds 0.3 --current "35 uA"

That request gives a PMOS of 26 um, VSG 0.475 V and gm/gds 49. An operating-point probe recorded in Kit notes for IHP SG13G2, section Simulation, found gm/ID 13 for the same device at the same current.

## Sweep

Every corner is one ngspice run. The deck loads `.lib cornerMOSlv.lib mos_<corner>` once with the kit's `.spiceinit`, instantiates every length of both devices in parallel and loops over the temperatures and body biases in its control section. Each temperature and body bias takes two nested dc sweeps, VGS inside VDS, one for the fine and one for the coarse VDS steps. The NMOS devices hang on their own gate, drain and bulk sources. The PMOS gate and drain sources are voltage-controlled sources that follow the NMOS sweep with the opposite sign, so one dc sweep covers both polarities while each keeps sources of its own (design review R16). The PMOS bulk has its own source.

| Axis | Grid |
|---|---|
| device | `sg13_lv_nmos`, `sg13_lv_pmos` |
| length | 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 3, 5 um |
| finger | one finger of 2 um, stored per um of width |
| VGS | 0 to 1.32 V in 20 mV |
| VDS | 0.025 to 0.3 V in 25 mV, then 0.4 to 1.3 V in 0.1 V |
| VSB | 0, 0.4, 0.8 V |
| corner | tt, ss, ff, sf, fs |
| temperature | -40, 27, 125 degC |

Voltages are magnitudes with the source at 0 V, so a PMOS point at VGS 0.6 V was taken at VG = -0.6 V. The runner starts one ngspice process a core, each with one thread and a run folder of its own (`build/tables/runs/<corner>`), and prints the count of finished sweeps as they end. The deck uses the KLU solver. On two sweep files of the tt corner it gave the same values as the default solver to within 1e-13 of each vector's range, and the corner took a third less CPU time.

## Stored quantities

PSP reports its intrinsic capacitances apart from the gate overlaps and the junctions. The tables store the totals that the surrounding circuit sees, and `cdg` as the engine needs it (`doc/engine.md`).

| Quantity | PSP outputs summed | Unit |
|---|---|---|
| id | ids | A/um |
| gm, gds, gmb | gm, gds, gmb | S/um |
| cgg | cgg + cgsol + cgdol | F/um |
| cgs | cgs + cgsol | F/um |
| cgd | cgd + cgdol | F/um |
| cdd | cdd + cgdol + cjd | F/um |
| cdg | cdg (intrinsic, -dQd/dVg) | F/um |
| csb | csb + cjs | F/um |
| vdsat | vdss | V |
| vth | vth | V |
| sid | sid, thermal drain-current noise | A^2/Hz/um |
| sfl | sfl, flicker drain-current noise at 1 Hz | A^2/Hz/um |

PSP's `vth` moves with VDS and VSB but not with VGS, so it is stored without the VGS axis. The other quantities have the axes temperature, length, VSB, VDS and VGS.

## Files

A table is a compressed `.npz` of float32 arrays, one a device and quantity, with a JSON metadata block that holds the grid, the kit, the corner, the ngspice version, a SHA-256 of the kit's model files and a SHA-256 of the sweep deck. The model hash covers the kit's `.spiceinit`, the OSDI modules that it loads and every file reached from `cornerMOSlv.lib` through `.include` and `.lib`. A table is rebuilt when any of these no longer matches, so a new kit, a new ngspice or a changed deck writer never leaves an old table in use. A table is written under a temporary name and renamed when complete. A file that cannot be read (a truncated or damaged file, a missing quantity, an array off its grid, a value that is not a number) is an error naming the file, and is never rebuilt silently.

## Lookup

`Tables(folder).lookup(device, corner, temperature, gm_id, length_um, vds, vsb)` returns a `Point` with the VGS, gm/ID, ID/W, gm/gds, fT = gm / (2 pi cgg), the capacitances and the noise densities, and `point.device_at(current)` gives the engine's `Device` for a transistor of that bias and current. A lookup works in this order:

1. The lines of the two grid lengths around the request are interpolated linearly in VDS and VSB (`scipy.interpolate.RegularGridInterpolator`).
2. On each line the gm/ID peak is found, and the request is solved on the strong-inversion side of it with a monotone cubic (`PchipInterpolator`). The weak side is never used, because the leakage floor bends gm/ID down again near VGS = 0, where the PMOS gm even turns negative.
3. Between two grid lengths every quantity is interpolated as a power law of length, and gm is then set to the requested gm/ID times the current.

Corner and temperature must be on the grid. A request outside the grid in length, VDS, VSB or gm/ID is an error naming the file and the axis. `Tables.worst()` picks the corner and temperature where a quantity is least (or greatest), and `nearest()` snaps a value to the closest grid value, the greater one when halfway.

## Accuracy

The checks run in `tests/test_tables_kit.py` on the tables of the tt and ss corners:

| Check | Second method | Tolerance |
|---|---|---|
| ID, gm, gds and fT at a grid point (ss, 125 degC, L 0.5 um, VGS 0.6 V, VDS 0.2 V, VSB 0.2 V), both devices | a single-device operating point with `.temp`, not the sweep's loop | 1 % |
| fT at the same point | current gain of an ac run at 10 MHz, extrapolated at -20 dB/decade | 1 % |
| sfl and sid at the same point | `.noise` of the short-circuit drain current at 1 Hz and 10 MHz, with the kit's flicker exponent of 1 | 1 % |
| lookup by gm/ID at the grid point | the grid point itself | VGS 1 mV, ID/W 0.5 % |
| six lookups off the grid in length, VDS and VSB (tt, 27 degC) | a single-device operating point at the VGS found | gm/ID, ID/W and fT 2 %, gm/gds 5 % |

The ac check holds the overlap capacitances in cgg. With PSP's intrinsic cgg alone, fT at that point reads 32 % high for the NMOS and 27 % high for the PMOS. The planted fault `pmos_on_nmos_sources` puts the PMOS devices on the NMOS sweep sources, and sign-off runs `make table-point` on it, which must fail the PMOS point.

`pytest -s -k off_grid tests/test_tables_kit.py` prints the error of each off-grid case. At revision a9d63a2 it gave:

| Device | gm/ID (1/V) | L (um) | VDS (V) | VSB (V) | gm/ID | ID/W | fT | gm/gds |
|---|---|---|---|---|---|---|---|---|
| pmos | 13 | 0.6 | 0.3 | 0 | -0.10 % | -0.43 % | -0.42 % | +0.09 % |
| nmos | 10 | 0.6 | 0.3 | 0 | -0.19 % | -0.71 % | -0.65 % | -0.01 % |
| pmos | 13 | 0.42 | 0.35 | 0.1 | +1.48 % | +1.71 % | +0.21 % | -4.34 % |
| nmos | 8 | 1.2 | 0.15 | 0.3 | +0.31 % | +0.08 % | -0.22 % | -0.84 % |
| pmos | 18 | 4 | 0.25 | 0 | -0.05 % | -0.17 % | -0.17 % | -0.01 % |
| nmos | 15 | 0.15 | 0.7 | 0 | -0.03 % | -0.98 % | -1.50 % | +0.32 % |

The worst case lies between the 0.3 and 0.4 V steps of VDS, where gds changes fast and is interpolated linearly. A pair that runs with more than 0.3 V across it should be sized at a grid VDS or with a margin on gm/gds.

## Mismatch

`make mismatch` reads the kit's mismatch card (`sg13g2_moslv_mismatch.lib`) and checks the pair offset it predicts against a Monte Carlo of 400 diode-connected pairs with the kit's `mos_tt_mismatch` section. It runs at three areas (1, 4 and 16 um2) and two lengths (0.5 and 2 um) for both devices, each point at a fixed seed, and writes `doc/tables_mismatch.md`. The card's per-device sigmas convert to these pair coefficients:

| Device | A_VT (mV um) | A_beta (% um) | sigma W a device (nm) | sigma L a device (nm) |
|---|---|---|---|---|
| nmos | 5.52 | 0.71 | 4 | 2 |
| pmos | 3.11 | 0.47 | 4 | 2 |

The W and L sigmas are per instance and do not scale with area. The reader refuses a model file that no longer applies the card in that form. ngspice 45 fixes the `agauss` draws of the kit's instances only through `.option seed=N` in the deck. `set rndseed` in `.spiceinit` leaves them random.

The first-order prediction agreed with the Monte Carlo within 12.8 % at all twelve points, so no point is a miss against the 20 % limit. It was high at every point, and 3.7 standard errors high at the widest PMOS. The report explains this with a second prediction, which divides by gm + gds for the diode connection and takes the measured slopes of VGS in W and L. That prediction agreed within 3.8 %. At L = 0.5 um the NMOS current barely moves with L (a slope of 0.07 of ID ~ 1/L). The threshold term makes up more than 90 % of the variance at every point, so the study says little about the beta and W terms.

## Benchmark

`make bench-tables` builds the full set from scratch into `build/bench-tables/`, then sweeps the same grid one length a run (55 runs) and joins the lengths into tables of the same form. It repeats both three times and writes `doc/tables_bench.md`. The run at revision a9d63a2 gave these medians:

| Figure | Measured | Budget |
|---|---|---|
| full set, CPU time | 0.82 min (0.77 to 0.85) | at most 10 min |
| full set, disk | 66.6 MB | at most 80 MB |
| one length a run over batch, CPU time | 1.45 (1.33 to 1.54) | at least 2 |

The two sweeps wrote the same tables, within 9.2e-8 of each array's range, so a device's values do not depend on the other devices of the batch. The CPU time of a whole set varied from 0.56 min (one run at revision c2d0b72) to 0.85 min on this machine, so the budgets are judged on the median of three.

The batch sweep misses its budget of twice the speed of one length a run. The sweeping itself is the same work in both. A single-length run costs more only by its own start, the load of the kit's models (0.1 s of CPU time for a deck with no analysis) and the set-up of its sweeps. In the benchmark that came to 0.38 s a run beside 0.82 s of sweeping a length, so the ratio stayed near 1.45. Three attempts were made on the tt corner. Each was timed once with `time ngspice -b` on a scratch copy of the tt deck, which is not kept:

1. The default sparse solver. The corner took 8.6 s against 9.0 s for a single-length run at L 0.5 um taken eleven times, a ratio of about 1.05.
2. The KLU solver, which is kept. The corner took 5.9 s against 7.9 s for the same eleven single-length runs, a ratio of 1.34.
3. One device copy for each body bias, so that each dc sweep covers three body biases and the run holds a third as many sweeps. The corner took 5.9 s again with KLU, no gain, and the change was not kept.

With the default solver and no operating-point outputs saved, the corner took 3.5 s instead of 8.6 s, so most of the time goes to the 18 PSP outputs saved for each device at each point. The row stays open in `signoff/pending` (`suwen:tables_speedup`) with its best figure.

## Limits of the tables

- The tables are per um of width at one finger of 2 um. In the kit's model a finger of 8 um carries about 7 % less current per um at the same bias (PMOS, L 1 um, tt, 27 degC, one operating point each), with gm and gds lower by similar amounts and the flicker density 14 % lower. Sizing must draw fingers of about 2 um or correct for it (`suwen:finger_width`).
- The junction capacitances are those of one finger with both diffusions outside. A device of many fingers shares its drains, so its `cjd` per um is about half (0.53 of the table's at 16 fingers in the same probe).
- The flicker density of a PMOS near VGS = 0 falls below the smallest normal float32 (1.2e-38) and loses precision there. Above the gm/ID peak, where lookups work, the least noise density in the set is 1.1e-29 A^2/Hz/um.
