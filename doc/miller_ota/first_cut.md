# Miller OTA, first cut

The first cut of the two-stage Miller OTA was sized with the textbook hand equations before the sizing engine and its gm/ID tables exist. It uses the plan's budgets and ngspice operating-point probes of the kit's PSP models. The sizing tool has since replaced `design/miller_ota/sizes.toml` (`doc/miller_ota/sizing.md`), and the hand-sized record is kept as `tests/cases/first_cut_sizes.toml`.

## Circuit

A PMOS pair (M1, M2) in its own n-well, tied to vdd, drives an NMOS mirror (M3 diode, M4). The second stage is the common-source M6 with the current source M7. M8 is the bias diode that the reference sink pulls 10 uA through, and M5 and M7 copy it with the same unit device (10 um by 1 um). Cc is a cap_cmim with its top plate on the Rz node, and Rz is an rppd from the first-stage output x.

| Device | Model | W (um) | L (um) | Fingers | Current at tt (uA) |
|---|---|---|---|---|---|
| M1, M2 | sg13_lv_pmos | 128 | 1 | 16 | 40 each |
| M3, M4 | sg13_lv_nmos | 32 | 3 | 4 | 40 each |
| M5 | sg13_lv_pmos | 80 | 1 | 8 | 80 |
| M6 | sg13_lv_nmos | 96 | 2 | 12 | 160 |
| M7 | sg13_lv_pmos | 160 | 1 | 16 | 160 |
| M8 | sg13_lv_pmos | 10 | 1 | 1 | 10 |
| Rz | rppd | 1 | 5 | | 1.35 kohm at typ |
| Cc | cap_cmim | 55 | 55 | | 4.55 pF at typ |

## Hand calculation

We started from the noise budget, because at 100 kHz flicker noise is as large as thermal noise in this kit.

- **Pair.** A tail of 80 uA (eight units of M8) puts 40 uA in each side. The pair runs in moderate inversion for noise, with gm/ID of about 17 at 27 degC and 14 at 125 degC, so gm1 is 0.56 mS when hot. Each device gets 128 um2 of gate, far more than offset alone needs, to hold the flicker part of the input noise (pair and mirror together) near 12.7 nV/rtHz at ss and 125 degC. Fingers of 8 um, 16 to a device, split 8 and 8 between the rows of the ABBA/BAAB array.
- **Miller capacitor.** UGBW is gm1/(2 pi Cc). Cc of 4.5 pF gives about 17 MHz with the hot pair and the wcs capacitor, above the 10 MHz row with room for the extraction and for the W/4 fault to fall below it.
- **Mirror.** The mirror is held nearer strong inversion (gm/ID 9 to 15) so that its noise and offset referred to the input stay below the pair's. L = 3 um is needed for gain, because the NMOS of this kit gives gm/gds of only about 30 at VDS near 0.3 V, even at L = 3 um.
- **Gain.** A1 = gm2/(gds2 + gds4) times A2 = gm6/(gds6 + gds7) comes to 57 to 61 dB in the probe. M6 works with only 0.3 V across it in the buffer, so its gds sets the second stage. The worst gain is at ff and 125 degC.
- **Second stage.** gm6 is set by the phase margin at ff and 125 degC, where gm6 is lowest and the bcs capacitor pushes the UGBW up. With 160 uA in M6 the margin there is 68 deg after extraction, so Cc cut to a quarter fails it by far.
- **Nulling resistor.** Rz of five squares of 1 um rppd is 1.22 kohm at bcs, above 1/gm6 at every corner (at most 687 ohm, ss and 125 degC). The zero then lies in the left half plane everywhere.
- **Offset.** M6 is 48 squares against 10.7 for M4 at four times the current. M6 is shorter than M4, so its ratio is not the plain 4, and it was chosen to hold the systematic offset near 0.1 mV at tt (0.114 mV on the schematic in `tests/test_benches.py`).
- **Headroom.** With the pair's well on vdd, the tightest point is the tail at ss with 1.08 V. The probe gives at least 101 mV above VDsat for M5 and 245 mV for the pair, against the 50 mV that the plan asks.

The probe figures at every corner and temperature are in `first_cut_probe.md`, written by `make first-cut` (the schematic netlist, `python -m suwen.studies.first_cut`). Its hand figures are the equation engine's in table mode, from the operating point of each device (gm, gds, the capacitances and the noise densities `sid` and `sfl`), and the ac and noise benches run beside them on the same netlist. The probe does not predict the offset, because the mismatch card is read only by the tables work.

## First simulated figures

The table compares the worst hand figure of the probe (`make first-cut`) with the worst figure after extraction. The extracted figures are from `signoff run signoff/miller_ota.toml` (signoff 1.6c) at commit 7f415ef, with Magic's RC extraction, at 3 corners and 3 temperatures. That run ended SIGNOFF PASS in 63 s of wall time.

| Row | Limit | Hand, worst | Extracted, worst | Where |
|---|---|---|---|---|
| DC gain (dB) | at least 55 | 57.3 | 57.04 | ff, 125 degC |
| UGBW (MHz) | at least 10 | 16.1 | 15.80 | ss, 125 degC |
| Phase margin (deg) | at least 60 | 67.4 | 67.59 | ff, 125 degC |
| Noise at 100 kHz (nV/rtHz) | at most 25 | 17.5 | 17.54 | ss, 125 degC |
| Supply current (uA) | at most 400 | 257 | 257.4 | ff, -40 degC |
| Offset, mean +- 3 sigma of 40 (mV) | within 5 | not predicted | 1.91 | ss, -40 degC |
| Start-up settling (us) | at most 10 | not predicted | 0 | every point |
| Integrated noise, 1 Hz to 1 MHz (uV) | at most 20 (stretch) | not predicted | 19.24 | ss, 125 degC |
| Area (um2) | at most 10,000 (stretch) | | 6,602.6 | |

The first hand model of the phase margin read 76 deg there, about 9 deg high. It left out the overlap and junction capacitances that PSP reports apart from its intrinsic ones, the drain-gate transcapacitance, and the inverting gate on the output. The engine takes all three (`doc/engine.md`) and reads within 0.5 deg of the ac bench on the schematic netlist at every point of the probe. The buffered output enters the 1 % band before vdd reaches 90 % on the 1 us ramp, so the start-up figure is 0 at every point.

## Planted faults

Each fault was planted in a copy of the project by the same sign-off run, and each was caught.

| Fault | Caught by | Figure |
|---|---|---|
| pair W quartered, finger count kept | ugbw | 9.60 MHz at ss, 125 degC (1 of 9 points below 10) |
| pair W quartered, finger count kept | noise_100k | 31.49 nV/rtHz at ss, 125 degC (6 of 9 points above 25) |
| Cc cut to a quarter | phase_margin | 12.8 deg at ff, 125 degC |
| compensation net opened in the layout | lvs | nz split in two between Rz and Cc |
| compensation net opened in the layout | phase_margin | -32.7 deg at ff, -40 degC |
| Metal5 spacing cut | drc | M5.b, 0.15 um against 0.21 um |

The W/4 fault fails the UGBW row at one point only, by 4 %. A first cut that is faster at ss and 125 degC would hide it, which is why the sizing engine will size the UGBW to its margin there and predict the faulted circuit (design review R1).

## Layout

The block measures 101.5 um by 65.05 um (6,602.6 um2). The left column holds, from the bottom, M6, the mirror in its ptap ring, the pair's common-centroid array in its n-well with an ntap ring inside a ptap ring, and the bias row of M8, M5 and M7. Cc stands in the right column with Rz below it, beside M6. The gate centroids of M1 and M2 coincide at (20.98, 37.39) um, as printed by `make gds`.

Known weaknesses of the first layout:

- The dummies sit in diffusions of their own, 0.3 um from their rows, so the gate pitch at the row ends differs from the array's.
- M8, M5 and M7 are placed as plain groups, not interleaved, so their current ratios are more exposed to gradients.
- inn reaches two outer gate straps of the pair through a Metal3 wire and inp one middle strap, so the input wiring is not symmetric.
- The op bench prints the VSD of the pair and the tail after extraction, but not VSD minus VDsat. The extracted netlist renumbers the devices finger by finger, so VDsat is only read on the schematic by the probe.

The first three were mended in a later layout of the sized block, which `doc/miller_ota/layout.md` describes.
