# Specification and equation engine

Suwen sizes from a typed specification with the hand equations of a two-stage op-amp analysis. This note describes both, and how far the equations can be trusted against ngspice.

## Specification

`specs/miller_ota.toml` holds the conditions (supply and its range, temperatures, corners, load, input common mode, bias current) and one table per target. Binding targets sit under `[target.*]` and stretch targets under `[stretch.*]`. Every physical value is a string with its unit, such as `"25 nV/rtHz"`, and is read into a `pint` quantity. `suwen spec` prints the specification, and `suwen spec --limits signoff/miller_ota.limits.toml` also compares it with the locked limits.

The reader rejects a missing field, an unknown field, a value without a unit or of the wrong dimension, a value that is not finite, and a value outside its physical range. Each error names the file, the dotted field and the reason. pint counts dB and degrees as dimensionless, so a gain must be written in dB and a phase margin in degrees or radians.

| Field | Range |
|---|---|
| supply | above 0 V, at most 1.32 V, the highest supply of the 1.2 V devices |
| supply_min, supply_max | above 0 V up to the supply, and from the supply up to 1.32 V |
| temperatures | -40 to 125 degC, the span of the device tables |
| corners | tt, ss, ff, sf and fs |
| common_mode | 0 V up to supply_min |
| phase margin | above 0 deg, at most 90 deg |
| other limits, load, bias current, frequencies | above 0 |
| samples | an integer of at least 2 |

Each target carries the sign-off figure that measures it (`ac.gain_db` for the DC gain). `compare_with_limits` matches rows of the limits file to targets by that figure, in both directions. It compares the bound, the stretch flag, the statistic, the sample count, the corners and the temperatures, and it checks the conditions against the limits file's corners. `tests/test_spec.py` runs it on the committed pair of files and on variants just past each rule.

## Engine

The engine (`src/suwen/engine`) takes each transistor as a `Device`, its small-signal view at one bias point. In square-law mode `square_law(ID, Vov, VA)` gives gm = 2 ID/Vov and ro = VA/ID. In table mode the caller fills gm, gds, gmb, the capacitances and the noise densities from the gm/ID tables or from an operating point. Every equation takes devices, so it serves both modes.

| Module | Contents |
|---|---|
| `device.py` | `Device`, square-law gm, ro and W/L |
| `two_stage.py` | gain and output resistance of each stage, node capacitances, poles and zeros, unity-gain frequency, phase margin and its least value over the passive spread, CMRR, slew rate, and a full small-signal solution |
| `folded_cascode.py` | cascode and output resistance, gain, unity-gain frequency and dominant pole |
| `noise.py` | input-referred density as a white and a 1/f part, corner frequency and integral over a band |
| `mismatch.py` | Pelgrom sigma, random offset of the pair and mirror, systematic offset, and the mean plus 3.5 sigma bound |

### Phase margin

The split-pole estimates (p1 from the open-circuit time constants, p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)), the zero at 1/(Cc (1/gm6 - Rz))) are kept as first estimates. The phase margin itself uses the exact transimpedance of the second stage with Rz, Cc, C1, C2 and the driver's gate-drain capacitance. It is written as (gm6 - Yb) / ((G1 + s C1)(G2 + s C2) + Yb (G1 + G2 + gm6 + s (C1 + C2))), where Yb is the admittance of the bridge between the first-stage output and the output. The first stage adds the mirror half with its current gain and pole, and the pair's and mirror's drain-gate transcapacitance. In a buffer the inverting gate loads the output as well.

The first-cut hand model read about 8 deg above the ac bench at ff and 125 degC. Three effects were missing from it, two of them from the way PSP reports its capacitances, and the engine now takes all three:

- PSP reports its intrinsic capacitances apart from the gate overlaps (`cgsol`, `cgdol`) and the drain junction (`cjd`), so `cdd` of a saturated device is nearly zero and `cgg` misses the overlaps. The device totals add them back.
- The intrinsic drain-gate transcapacitance `cdg` is about a third of `cgg` in saturation and is not reciprocal with `cgd`. It turns each gm into gm - s Cdg, a right-half-plane zero a few times above the device's fT. For the input pair at tt and 27 degC (128 um by 1 um) this is about 3 deg of phase at the unity-gain frequency.
- In unity feedback the output drives the inverting gate. The tail follows the mean of the two gates, so the load is that gate's cgg less half its cgs.

The gm/ID tables therefore store `cdg`, and their gate and drain totals hold the overlap and junction capacitances (`doc/tables.md`).

### Accuracy

Each equation is held to a second method at one point in `tests/test_engine.py`. The phase margin and the unity-gain frequency are compared with a nodal solution of the full small-signal circuit (tail node and gate-drain bridges included) at four points, including Rz of zero, Cc at a quarter and an Rz that puts the zero below the unity-gain frequency. They agree within 1 deg and 2 %. CMRR is compared with the same solution within 0.5 dB, and the input-referred noise with current injections at each device within 2 %. The noise integral is compared with a numerical sum of the density within 0.01 %.

Against ngspice, `make first-cut` runs the engine from each device's operating point beside the ac and noise benches on the schematic netlist, at three corners and three temperatures. The table in `first_cut_probe.md` is that run's. There the gain is within 0.2 dB, the unity-gain frequency within 2 % (the engine high), the phase margin within 0.5 deg (the engine low) and the noise at 100 kHz within 0.1 nV/rtHz. `tests/test_first_cut.py` holds the gain and unity-gain frequency at tt within a factor of 1.5 and the phase margin within 2 deg.

The closed-form CMRR takes the two halves as matched. The full small-signal solution takes M1 and M3 at their own bias where they are given, because the drain of M1 sits at the mirror's VGS and that of M2 at M6's, and when hot the difference of their output conductances sets the rejection. With ngspice's own small-signal values at tt and -40 degC and at ff and 125 degC it gives the schematic's cmrr bench within 1 dB (`tests/test_engine.py`), where the matched model is more than 10 dB off. The slew rate's rising edge charges the tail node as well as Cc, the cut-off half's gate to its well among it. `make rejection` compares CMRR, PSRR and slew rate with a sign-off run at every point (`doc/miller_ota/rejection.md`). The offset equations are compared with the nodal solution only. The kit's mismatch card is checked against a Monte Carlo of transistor pairs (`make mismatch`, `doc/tables.md`), and the check of the offset equations against the offset bench waits for the sizing.

### Reference examples

`make examples` runs the two examples of ECE 442 Solid-State Devices & Circuits, 18. Advanced Techniques in square-law mode, each figure within 1 %:

| Section | Figures |
|---|---|
| "2-Stage CMOS Op Amp" | gm1 0.3 mA/V, ro 222 kohm, A1 -33.3 V/V, A2 -33.3 V/V, gain 1109 V/V (61 dB), and the W/L of the design table |
| "Folded-Cascode Amp Design" | Ro4 9.14 Mohm, Ro6 21.28 Mohm, Ro 6.4 Mohm, Av 5120 V/V, ft 25.5 MHz, fP 5 kHz, and the W/L of the design table |

The planted fault `tests/faults/gm_as_id_over_vov.patch` writes gm as ID/Vov. Sign-off plants it in a copy of the project and runs `make examples` there twice, once for each example, and each run must print that example's failure.
