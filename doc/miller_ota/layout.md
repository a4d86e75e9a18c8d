# Layout of the Miller OTA

The layout is drawn by `layout/miller_ota.py` from the sizing record. The cell measures 108.08 by 59.33 um (6,412.4 um2). The left column holds, from the bottom, three rows of M6 under the mirror's two rows in a shared ptap ring, the pair's common-centroid array of four rows, and the three bias rows of M8, M5 and M7. Rz stands upright in the channel above the mirror's x track, and Cc fills the right column. The generator draws any record that `suwen size` writes, and `make test` holds that on a list of records of other sizes (below).

## Matching

- Every row ends in shorted dummy fingers that share the row's end diffusion, so the gate pitch holds to the row ends. A dummy's gate and its own diffusions are tied to the net of that end diffusion (tail in the pair, vss in the mirror, vss or out in the second stage, vdd or out in the bias rows), so it carries no current and the kit's LVS drops it.
- The pair keeps ABBA over BAAB in every pair of rows. Each row has an inn strap above it and an inp strap below it, and each input joins its six straps with a Metal3 wire of the same length. inn leaves the array from its top strap and inp from its bottom strap, both on Metal2 to the left edge, so the two inputs see the same wires, turned by 180 degrees.
- The pair's n-well keeps its own ntap ring, tied to the pair's bodies as the record gives them. A ptap guard ring on vss surrounds it, and an ntap ring on vdd in an n-well frame of its own surrounds the guard ring. Metal2 jumpers tie the guard ring to the mirror's ring and the frame to the bias rows' ring. A well on tail is joined by a via stack from the ring's top bar to the tail wire. A well on vdd shares the frame's two jumpers, which then start at the ring's top bar and take Via1 on all three bars, because jumpers of its own stood 0.115 um from the frame's vias and broke V1.b.
- The bias rows spread the two-finger units of M8, M5 and M7 evenly along the rows, with the odd finger of a device of odd count at a row end, so the ratios see one gradient. The default's M8 (4), M5 (17) and M7 (85) fill three rows. A block with a third device of odd count, as in the sizing for 0.5 pF (M8 9, M5 53, M7 239), puts that odd finger at the end of the row above the middle cut, and the fold cuts there before it shares out the rest. Two rows can't take three odd ends, because two of them would meet under the shared strap, so such a block is drawn in three rows or more.

## Checks on the layout

`make check` runs three checks of our own on `build/gds/miller_ota.gds`, and `make test` runs it after the unit tests.

- The layout check (`make layout-check`, `src/suwen/checks/layout.py`) extracts the devices with KLayout, finds the pair by the nets of inp and inn, and reads the wiring capacitance of both inputs from the netlist that `signoff extract` writes.
- The rule measurements (`make rules`, `rules/lu_b.py` and `rules/wide_metal.py`) measure LU.b and the wide-metal spacings M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR with the values of the kit's `sg13g2_tech_default.json`.
- The kit's antenna deck (`make antenna`, `src/suwen/checks/antenna.py`) runs `run_drc.py --antenna_only` and counts the violations of its 31 rules.

A `make check` at commit 7a8347b printed:

| Figure | Value | Limit |
|---|---|---|
| Gate-area centroid of inn and of inp | (29.3500, 30.0052) um, 184 um2 each | |
| Centroid offset | 0.000 nm in x and in y | 5 nm |
| End dummies, mirror row | 1 left, 1 right | at least 1 |
| End dummies, pair rows | 2 and 2 in four rows, 1 and 1 in two | at least 1 |
| ptap ring on vss around the pair | closed, gap 0 nm | closed |
| ntap ring on vdd around the pair's n-well | closed, gap 0 nm | closed |
| ptap ring on vss around the mirror | closed, gap 0 nm | closed |
| Wiring capacitance of inn and inp | 169.725 and 169.730 fF, 0.00 % apart | 5 % |
| LU.b | 0 violations (3 N+ regions, 2 ptaps) | 0 |
| Wide-metal spacing, 11 rules | 0 violations | 0 |
| Antenna, 31 rules | 0 violations | 0 |

The 0.00 % follows from the drawing: both inputs have the same straps, the same Metal3 wire and a port wire of the same length. The first layout (commit 0a1f726) failed 16 items of the same check, with no end dummies in any of its seven pair and mirror rows, no ntap ring on vdd, and 121.7 fF on inn against 105.2 fF on inp (15.7 % apart).

`tests/test_kit_rules.py` reads every spacing and enclosure that `layout/` types as a number from the kit's rule file by the rule's name, so that a kit update cannot move a rule under the generator unseen.

## Sign-off

`signoff run signoff/miller_ota.toml` at commit 7a8347b ended SIGNOFF PASS with every planted fault caught, the guard-ring fault among them. Beside the sign-off run at dea5239 on the first layout of the sized block (`doc/miller_ota/sized_block.md`), the figures after extraction are:

| Row | Limit | This layout | Layout at dea5239 |
|---|---|---|---|
| DC gain (dB) | at least 55 | 59.03 | 59.03 |
| UGBW (MHz) | at least 10 | 12.42 | 12.49 |
| Phase margin (deg) | at least 60 | 71.78 | 72.65 |
| Noise at 100 kHz (nV/rtHz) | at most 25 | 18.08 | 18.07 |
| Supply current (uA) | at most 400 | 193.8 | 194.3 |
| Offset (mV) | within 5 | 1.74 | 1.66 |
| Area (um2) | at most 10,000 (stretch) | 6,589 | 5,859 |

The layout grew by 731 um2, mostly for the vdd ring round the pair's guard ring and for the pair's second strap in every row.

The worst points are where they were at dea5239 (gain and phase margin at ff and 125 degC, UGBW and noise at ss and 125 degC, supply current at ff and -40 degC), except the offset, whose 3-sigma bound of 40 samples now lies at ss and -40 degC. The planted size faults failed as before: the pair's W quartered gave 8.83 MHz of UGBW (2 of 9 points) and 27.88 nV/rtHz of noise (3 of 9) at ss and 125 degC, and Cc quartered gave 16.3 deg of phase margin at ff and -40 degC.

## Records of other sizes

Before commit a0d0ff4 the generator drew only the default sizes cleanly. The records that `suwen size` writes for `tests/cases/specs/heavy_slow.toml` and `light_slow_quiet.toml` failed sign-off's LVS (out shorted to ibias in one, to x in the other) and DRC (CntB.a1, CntB.b and CntB.b2, and MIM.g). Two causes were found.

- Rows that share a gate strap held different finger counts, and the shorter row takes the difference as extra dummy fingers. Where that row's end diffusion was on a tracked net (out), its dummies were contacted on a gate pad at the strap's level, right under the last fingers of the longer row's strap. The pad joined out to the strap's net (ibias in the bias rows, x in the rows of M6), and the two contact rows, out of step, merged into the short bars that the kit's deck reads as contact bars. The default record escaped only because its short rows had their extra dummies at a rail end. A block now refuses two rows whose shared strap level would hold a strap and a pad, or pads of two nets, at one finger place, and the folded rows give a short row's extra dummies to the end that is contacted at its rail. A row count that still clashes is dropped by the search over row counts. The default record's GDS did not change: an XOR of every layer between its GDS drawn before and after the repair was empty.
- Cc was one cmim device of any size, and MIM.g allows at most 5,625 um2 of MIM a device. The record now gives Cc as `units` equal units of `w_um` by `l_um`, and the sizing chooses the fewest units that each fit. The generator draws them as a grid whose Metal5 bottom plates abut in one sheet on out and whose TopMetal1 top plates are bridged to their neighbours, all on nz. It tries every grid whose rows the units fill and keeps the smallest cell, as it does for the row counts. The schematic repeats the capacitor once a unit (CC1 to CCn).

The re-sized block of the margins work gave a third cause. Its bias block of 79 fingers (M5 18, M7 57, M8 4 in an intermediate sizing) folded into no count of rows above one, because the cut nearest an even split fell inside a two-finger unit and left both rows that share the ibias strap ending on a signal net (out over tail at the first finger place). The cell grew to 170.92 by 52.33 um with the block in one row. `fold` now takes, where the nearest cuts clash, the cut within two fingers of them that leaves fewer row ends off the rail, whose dummies are contacted at the rail and put nothing beside the strap. That block then folds into 2 to 16 rows, and the search chose 2 (119.77 by 57.17 um).

Two limits of the old channel were widened on the way. The capacitor is raised until its top plate reaches the island that joins it to Rz, so a small Cc beside a long Rz still connects, and the resistor may reach up to the vdd rail, not just to the foot of the bias rows. The sizing keeps Rz between the kit's least rppd length (0.5 um, `rppd_minL`) and 40 um. Where the channel is too short for Rz upright, the bias rows are lifted off the pair's frame until the nz via stack keeps RAIL_GAP (0.6 um) from the vdd rail, so only a long Rz makes the cell taller (record `rz_greatest` below). A longer resistor would need bends, which the generator does not draw.

`make drawn`, which `make test` runs after `make check`, builds each record of the list in `build/drawn/NAME` and judges it with `signoff run signoff/miller_ota.toml --only drc,lvs` and with `make check` (layout check, LU.b and wide-metal rules, and the kit's antenna deck). The records lie in `tests/cases/records/`, made by `make records`. Two are the sizing's own records of the two cases above. The others are derived from the default record: every device's finger count halved and doubled (finger width kept, pair counts held to multiples of four and mirror counts to multiples of two), the pair at four times its fingers, M8, M5 and M7 at 1.25 times theirs to the nearest odd count (`bias_odd`), Cc of 0.5 pF as one unit, Cc as three units of 75 by 75 um (each at the MIM.g limit), Rz at 0.5 um and at 40 um, and the pair's n-well on the other net, now on the tail since the default ties it to vdd (`well_tail`). A test holds the derived records equal to what `make records` makes from the committed default, so a re-size that leaves them stale fails. A record that fails is a listed miss only with a `suwen:drawn_NAME` row in `signoff/pending`, and none has one.

`make drawn` on the working tree before the commit of the operating ranges judged them in 213 s on two cores, `bias_odd` included. The default and the two case records were re-sized by that work, and the derived records follow the new default:

| Record | Cell (um) | Area (um2) | DRC | LVS | Layout check, rules, antenna |
|---|---|---|---|---|---|
| default | 108.08 x 59.33 | 6,412 | pass | pass | pass |
| bias_odd | 106.92 x 62.17 | 6,647 | pass | pass | pass |
| cc_0p5pf | 78.68 x 59.33 | 4,668 | pass | pass | pass |
| cc_three_units | 276.84 x 76.23 | 21,104 | pass | pass | pass |
| fingers_doubled | 150.63 x 62.17 | 9,365 | pass | pass | pass |
| fingers_halved | 95.89 x 49.29 | 4,726 | pass | pass | pass |
| heavy_slow | 363.76 x 69.43 | 25,256 | pass | pass | pass |
| light_slow_quiet | 299.92 x 69.83 | 20,943 | pass | pass | pass |
| pair_x4 | 147.96 x 64.33 | 9,518 | pass | pass | pass |
| rz_greatest | 108.08 x 59.60 | 6,442 | pass | pass | pass |
| rz_least | 108.08 x 59.33 | 6,412 | pass | pass | pass |
| well_tail | 108.08 x 59.33 | 6,412 | pass | pass | pass |

The default specification sized for one load at a time, its load range taken out, gives these cells (`make load-area` on the same working tree, on four cores). From 0.5 to 5 pF the cell stays between 5,279 and 7,451 um2, and Cc between 44.4 and 48.9 um a side. The 2 pF row differs from the default block, which is sized for the whole load range.

| Load (pF) | Sized | Cc side x units | Pair fingers | Cell (um) | Area (um2) |
|---|---|---|---|---|---|
| 0.5 | yes | 46.5 um x 1 | 72 | 103.66 x 50.93 | 5279 |
| 1 | yes | 44.4 um x 1 | 72 | 116.79 x 54.65 | 6383 |
| 2 | yes | 44.4 um x 1 | 72 | 120.08 x 62.05 | 7451 |
| 3 | yes | 45.6 um x 1 | 112 | 126.62 x 50.21 | 6358 |
| 4 | yes | 47.3 um x 1 | 76 | 106.62 x 63.97 | 6820 |
| 5 | yes | 48.9 um x 1 | 68 | 114.70 x 50.13 | 5750 |

Every load now holds every margin asked for, 5 pF included, because every choice of gm/ID is tried at the full margins before a margin is lowered.

## Planted fault

`tests/faults/guard_ring_deleted.patch` takes the ptap ring round the mirror out of the layout and leaves its Metal1. Its `[[fault]]` runs `make layout-check`, which must print `FAIL: no closed ptap ring on vss around the mirror`. On a copy with the patch applied the check printed that line with a gap of 14,442 nm and exited 1.

## Weaknesses

- The kit's DRC deck, which sign-off runs, does not measure Mn.e and Mn.f between two lines that are both wide (two 0.4 um Metal2 lines 0.235 um apart pass it), and it flags an N+ region for LU.b only where no part of it lies near a tie. `rules/` measures both cases, and `tests/test_rules.py` keeps them as two listed misses of the comparison with the kit's deck.
- The layout check accepts any closed ptap ring on vss round the pair, however far away. Only the mirror's ring must leave the pair outside.
- The layout check counts a dummy only where gate, source and drain lie on one net. It does not check well ties or well shorts, which LVS covers.
- The wide-metal measurement compares every wide part with the metal near it, so its run time grows with their product. It takes 2 s on this block.
