Design review of the plan
=========================

The plan was reviewed before any design work by three reviewers who had only the requirements and the plan, each hunting one kind of failure with a failing case. A second review of the plan added two cases, a review of the signed-off first cut added four, a review of the sized block four more, a review of the layout check and the benches two, a review of the sizing at margins of preference ten and a review of the operating ranges eleven. Those came without severities, so theirs are the project's. This table keeps every finding with its severity, the fix now in the plan or the design, and the test or run that covers it. Where the covering part is not built yet, the row names the part and its open row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Serious
     - Near weak inversion, quartering the pair's W at the same current cuts gm1 by only about 30 % and leaves noise and UGBW inside their rows, so the W/4 fault is not caught.
     - Binding rows are sized to a margin at their worst corner with the least current, the sizing report predicts the W/4 circuit, and a fault that the margin still hides is listed with its figures.
     - Faults ``pair_w_quarter_ugbw`` and ``pair_w_quarter_noise`` in ``signoff/miller_ota.toml``, both caught. On the first cut the UGBW catch was narrow (9.60 MHz at one point of nine, ``doc/miller_ota/first_cut.md``). The sizing report now predicts both entries, and the sign-off run of the sized block at dea5239 failed the UGBW at 2 of 9 points and the noise at 3 of 9, as predicted (``doc/miller_ota/sized_block.md``).
   * - R2
     - Serious
     - A pair device of 6 fingers splits 2+1 between the rows of an ABBA/BAAB array, so the centroids of M1 and M2 differ by a third of the row pitch.
     - Pair devices take a multiple of four fingers, mirror devices a multiple of two, and every finger width is a multiple of 40 nm.
     - ``tests/test_record.py`` (finger count and the drawing grid just past each rule), and the sizing's own fingers in ``tests/test_sizing.py``. On the GDS, ``make layout-check`` (``src/suwen/checks/layout.py``, run in ``make test``) holds the gate-area centroids of M1 and M2 within 5 nm; at 7a8347b they coincide to 0.000 nm (``doc/miller_ota/layout.md``), and ``tests/test_layout_check.py`` fails a toy pair 6 nm apart.
   * - R3
     - Serious
     - CI regenerates views in their committed paths before sign-off, so ``[[rebuilt]]`` compares a file with itself and a stale view lands.
     - Generators write under ``build/``. Only ``make views`` copies to the committed paths, and CI never runs it.
     - ``[[rebuilt]]`` entries for the schematic, symbol and netlist in ``signoff/miller_ota.toml``. ``.ci/run`` runs ``make test``, which never copies a view to its committed path.
   * - R4
     - Serious
     - No check reads the xschem schematic, so a symbol whose pin order differs from the ``.subckt`` line ships.
     - CI netlists the ``.sch`` with xschem in batch mode, with the top level as a subcircuit, and sign-off takes that netlist as the schematic.
     - ``make netlist`` and the ``lvs`` check of ``signoff run``. xschem takes the port order of the ``.subckt`` line from the symbol, and fault ``symbol_pin_order`` (inp and inn exchanged on the symbol) fails ``lvs`` on the port order.
   * - R5
     - Serious
     - The locked table has a binding start-up row and five stretch rows with no field in the specification object.
     - The specification holds every locked row, and a test maps rows and fields both ways.
     - ``compare_with_limits`` in ``src/suwen/spec.py``, run by ``tests/test_spec.py`` on the committed specification and limits, and on variants with a row or a target removed, a bound off by a hair either way, and the statistic, samples, corners, temperatures and stretch flag changed.
   * - R6
     - Serious
     - With the areas that offset alone needs, flicker noise gives 31 to 38 nV/rtHz at ss and 125 degC.
     - Pair and mirror areas are set by whichever of offset and flicker noise needs more.
     - First cut: 128 um2 per pair device and 96 um2 per mirror device. Row ``noise_100k`` in ``signoff run``. The engine's noise model (thermal and flicker of pair, mirror, second stage and tail) is held to current injections in the full small-signal solution in ``tests/test_engine.py``, and to the noise bench within 10 % at tt in ``tests/test_first_cut.py``. The sizing sets each area by the larger of the two needs, and ``doc/miller_ota/sizing.md`` names which one set it.
   * - R7
     - Serious
     - The pair's VSD at 125 degC was never checked, and the VDS grid was too coarse to show the loss of gain.
     - Pair and tail keep VSD at least 50 mV above VDsat at every corner and temperature. The op bench's VSD figures gave way to the common-mode margins of C2.
     - ``doc/miller_ota/first_cut_probe.md`` (VSD minus VDsat of M1, M2 and M5 at every corner and temperature on the schematic). The table grid has 25 mV VDS steps up to 0.3 V (``test_plan_grid`` in ``tests/test_tables.py``). Rows ``range_cm_below`` and ``range_cm_above`` in ``signoff run`` measure the headroom after extraction. The pair loses 1 dB of loop gain with 70 to 100 mV still above VDsat, so the margin below misses 50 mV at 125 degC (``doc/miller_ota/benches.md``, ``miller_ota:spec:range_cm_below``).
   * - R8
     - Serious
     - With the second stage at 150 to 200 uA, cutting Cc to a quarter may still leave 61 to 73 deg of phase margin.
     - gm6 is sized from the phase-margin target and no larger, and the Cc/4 circuit is predicted.
     - Fault ``cc_quarter`` (row ``phase_margin``) in ``signoff run``, predicted and caught at 9 of 9 points for the sized block. M7's current is raised until the phase margin holds and then lowered by bisection to the least that holds it (D4).
   * - R9
     - Serious
     - An opened compensation net leaves a plate without a DC path, so the operating point is singular, and a wrapped phase can read as 350 deg of margin.
     - ``rshunt=1e12`` in the simulator options, the ac sweep runs to 10 GHz with the phase unwrapped from 1 Hz, and a negative margin is printed as it is.
     - ``benches/miller_ota/ac.sp``, the unstable stand-in in ``tests/test_benches.py``, and fault ``comp_net_open_pm`` in ``signoff run``.
   * - R10
     - Serious
     - With ``miller_ota:spec:*`` listed, a gain that falls after another row's fix still ends SIGNOFF OPEN.
     - The open list names each item of a built block exactly.
     - ``tests/test_pending.py`` (a wildcard item and a wildcard block both fail).
   * - R11
     - Serious
     - A size fault patched into the sizing record breaks at the next re-size, and one patched inside the sizing loop is compensated.
     - Size faults patch the record writer that runs before every view is built, with code as context lines.
     - ``tests/faults/pair_w_quarter.patch`` and ``tests/faults/cc_quarter.patch``, ``tests/test_faults.py``.
   * - R12
     - Minor
     - A 10 % to 90 % edge of a 0.2 V step in a 10 MHz loop reads about 4.6 V/us whatever the slew limit.
     - The slew bench reads the largest rate of change on each edge and is compared with the tail current over Cc.
     - ``benches/miller_ota/slew.sp`` and row ``slew_rate`` in ``signoff run``, with stand-ins of known rate either side of 10 V/us and both edge orders in ``tests/test_slew_cmr_benches.py``. The comparison with the tail current over Cc within 20 % at tt fails and is a listed miss there: the largest rate of a 0.2 V step follows the charge that the input edge pushes through the pair's gate capacitance (``doc/miller_ota/benches.md``, ``suwen:slew_rate``).
   * - R13
     - Minor
     - CI would run with the machine's default ``PDK``, which names another kit.
     - The Makefile exports ``PDK=ihp-sg13g2`` and ``KLAYOUT_PATH`` for every recipe, and CI runs with an empty HOME.
     - ``Makefile`` and ``.ci/run``.
   * - R14
     - Minor
     - With ``rppd`` at its low corner, one crossing of transistor and passive corners reached 60.1 deg.
     - Rz stays above 1/gm6 at every corner, and the margin over the passive spread decides its value.
     - ``doc/miller_ota/first_cut_probe.md`` (Rz at bcs against 1/gm6 at every point). The engine's phase margin takes the first-stage and mirror poles, Rz with Cc and C1, and its least value over the Rz and Cc spreads as separate factors (``phase_margin_over_spread``, tested in both orders). It reads within 2 deg of the ac bench at tt in ``tests/test_first_cut.py``. The crossed corners wait for ``suwen:crossings``.
   * - R15
     - Minor
     - A sigma of 1.34 mV read from 40 samples can reach 1.18 times that at its 95th percentile, giving 5.2 mV.
     - Size for mean plus 3.5 sigma within 5 mV at the hottest point.
     - Row ``offset_3sigma`` in ``signoff run``. The engine's bound is the mean plus 3.5 sigma (``offset_bound`` in ``src/suwen/engine/mismatch.py``). The mismatch card agrees with a Monte Carlo of 400 pairs within 12.8 % at three areas and two lengths of both devices (``make mismatch``, ``doc/tables_mismatch.md``, tests in ``tests/test_mismatch.py``). The sizing holds this bound within its goal of 4 mV at every point (``doc/miller_ota/sizing.md``).
   * - R16
     - Minor
     - A PMOS on the NMOS gate and drain sources is off at every point of the table sweep.
     - Each polarity has its own sources.
     - ``test_point_against_operating_point`` in ``tests/test_tables_kit.py`` holds both devices at one grid point to a direct operating point, and the planted fault ``pmos_on_nmos_sources`` (``make table-point``) is run by ``signoff run``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Serious
     - A klayout-pex netlist holding 55 % of Magic's wiring capacitance and no wiring resistance is adopted, and a phase margin of 59 deg on Magic's netlist reads 60.5 deg on the lighter one.
     - Magic's RC netlist stays the signed-off one. klayout-pex runs as a comparison only, and any row that it fails is listed.
     - Rule written into the ``suwen:klayout_pex`` row. No ``extracted`` path is set in ``signoff/miller_ota.toml``.
   * - S2
     - Serious
     - CMRR and PSRR are measured only on matched devices. A 3 % gds mismatch in the pair at gm/gds of 60 gives about 66 dB, while the matched circuit reads 82 dB.
     - The cmrr and psrr benches also run under mismatch at the worst corner in ``make mc``, and their low tails are printed beside the rows.
     - Stretch rows ``cmrr_1k_mismatch`` and ``psrr_1k_mismatch`` (40 samples, every one judged) in ``signoff run``, at the points where their least samples read least, which ``make mc`` checks at all 9 points before it runs 200 samples there (``doc/miller_ota/monte_carlo.md``). The matched circuit already misses 80 dB of CMRR at 4 of 9 points, and at ff and 125 degC the least of 40 samples lies a further 1.9 dB under the matched 63.2 dB. Where the matched CMRR is high it takes much more: at tt and 27 degC, 82.6 dB matched, 40 samples reach down to 77.9 dB. ``make mc`` also runs a 3 % gds mismatch of each pair device beside the tail (E5).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Serious
     - A series common-mode source in unity gain gave 69.6 to 79.5 dB of CMRR at 1 kHz over the nine points after extraction, against the 80 dB stretch row.
     - The engine predicts CMRR from the tail's output conductance, and the sizing meets stretch targets where the binding rows allow and names any that it cannot.
     - ``cmrr`` in ``src/suwen/engine/two_stage.py``, held to the full small-signal solution within 0.5 dB in ``tests/test_engine.py``. It predicts 67.7 to 76.1 dB on the schematic in ``doc/miller_ota/first_cut_probe.md``. The sizing predicts 72.8 to 80.0 dB for the sized block and names the miss (``doc/miller_ota/sizing.md``, ``suwen:cmrr_1k``). The cmrr bench reads 63.2 to 104.1 dB after extraction and misses 80 dB at 4 of 9 points (``doc/miller_ota/benches.md``). On the first cut's schematic it reads 69.8 to 79.7 dB, within 0.3 dB of this finding's range.
   * - C2
     - Serious
     - The op bench prints VSD of the pair and the tail after extraction, not the margin to saturation, because the extracted netlist renames the devices.
     - An input common-mode range figure, the margin above and below the common mode before the loop gain falls by 1 dB, read on the extracted netlist.
     - ``benches/miller_ota/cmr.sp`` holds the output at vcm, so the margins are the input stage's, and rows ``range_cm_below`` and ``range_cm_above`` hold each at 50 mV or more in ``signoff run``. Stand-ins of known margins and a DC sweep of the schematic in ``tests/test_slew_cmr_benches.py``. The margin below is 29.9 mV at ff and 125 degC and is listed as ``miller_ota:spec:range_cm_below``.
   * - C3
     - Serious
     - Sign-off does not run the antenna rules.
     - ``make test`` runs the kit's antenna deck on the block.
     - ``make antenna`` (``src/suwen/checks/antenna.py``), run by ``make check`` in ``make test``, fails on any violation or on a deck that cannot run. The block gave 0 violations of the 31 rules at 7a8347b, and ``tests/test_antenna.py`` runs the deck on a gate at antenna ratios 198 and 202 (pass and fail).
   * - C4
     - Minor
     - The generated schematic is a grid of devices with net labels.
     - The generator draws the topology with wires and sizes.
     - Waits for ``suwen:schematic_view``.

Review of the sizing
--------------------

A fresh reviewer, given only the requirements and the plan, hunted faults in the first sizing of the Miller OTA with failing cases (V1 to V12). The failing specifications it wrote are kept in ``tests/cases/specs/``. K1 and K2 were found while the sized block was carried to sign-off, and are the project's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - Serious
     - The Rz that cancels the second pole was taken at the first point of the specification, because the nominal point at 1.2 V never equalled a point at 1.08 V. Listing the temperatures as 125, -40, 27 gave 217 uA in place of 183 uA, and listing the corners as ff, ss, tt ended in an error.
     - The Rz is taken at the nominal corner and temperature, or at the first point in name order.
     - ``test_order_of_corners_and_temperatures_does_not_matter`` in ``tests/test_sizing_kit.py`` (``reordered_temperatures.toml`` and ``reordered_corners.toml`` give the committed record).
   * - V2
     - Serious
     - Each Rz choice was compared at three points only, and a choice with 42 deg at another point raised M7's current for good. A restart of the default at 0.9 times M7's current ended at 363 uA.
     - The chosen Rz is checked at every point, and a point where it has less margin joins the compared set until the choice holds. M7's current still only rises in the loop, so the report says it was raised until the phase margin held, not that it is the least.
     - ``with_rz`` in ``src/suwen/sizing/miller_ota.py``. M7's current is now lowered again by bisection, and that it is the least is shown by ``test_m7_holds_the_least_current`` (D4).
   * - V3
     - Serious
     - The W/4 circuit was predicted at 1.08 V with the worst passives, and the report gave 6 of 9 failing points for the UGBW where the sign-off run failed 3 of 9.
     - Every corner is predicted at the supply and passives that sign-off gives it, and the size faults at those passives exactly, without the spread.
     - The fault table of ``doc/miller_ota/sizing.md`` beside the sign-off run in ``doc/miller_ota/sized_block.md``.
   * - V4
     - Serious
     - The report looked for ``record`` where the prediction note writes ``Record``, so the errors against ngspice never appeared.
     - The report matches the note's line.
     - ``test_committed_report_matches_the_committed_record`` in ``tests/test_sizing_kit.py``.
   * - V5
     - Serious
     - The committed sizing report was older than the sizing code that makes it.
     - ``make views`` was run again, and the ``[[rebuilt]]`` entries hold both files to a fresh ``make size``.
     - ``rebuilt`` in ``signoff run signoff/miller_ota.toml``.
   * - V6
     - Serious
     - A 60 nV/rtHz specification ends at 525 uA without meeting the phase margin. The tail swings between 3 and 4 fingers of m8 and only M7's current is raised.
     - The tail is held to at least 8 fingers of m8, and the pair and mirror are sized for that current, so the loop no longer swings. The phase margin then stays near 71 deg against its goal of 72 deg while only M7's current rises, so the case still fails.
     - ``test_loose_noise_is_sized`` (``noise_loose.toml``). With the quiet-tail floor taken as settled for the noise and M7 lowered by bisection, the case is sized at every margin asked for (D1).
   * - V7
     - Serious
     - An offset of 0.5 mV was reported as a dc_gain miss, a start-up of 0.01 us as a noise miss, a UGBW of 200 MHz as a gain miss, and a bias current of 1 mA as a noise miss with a negative current left.
     - The bias current is checked against the supply-current row before sizing. The start-up row is named where M7 was raised for it, the offset row where it asks for more than 16 times the gate area in one pass, and the UGBW row where every length set fails the mirror-pole screen.
     - ``test_infeasible_cases_name_their_row`` in ``tests/test_sizing_kit.py``.
   * - V8
     - Minor
     - An error said that a row can't be met while its best prediction met the limit, because the goal holds the margin.
     - The error gives the goal with its margin beside the limit.
     - The errors printed in ``doc/miller_ota/prediction.md`` for the two 20 MHz cases.
   * - V9
     - Minor
     - The phase margin at ff and -40 degC is 2.7 deg lower at 1.32 V than at the 1.08 V that the sizing used for every corner.
     - Each corner is predicted at the supply that sign-off gives it.
     - The first paragraph of ``doc/miller_ota/sizing.md``, and the ``spec`` check of the sign-off run.
   * - V10
     - Minor
     - A row limited to tt was still sized at ss and 125 degC.
     - The worst point of a row is taken among the points that it covers.
     - ``test_worst_keeps_to_the_points_a_row_covers`` in ``tests/test_sizing.py``.
   * - V11
     - Minor
     - A UGBW of 1 kHz ended in a traceback from the root search.
     - A failed prediction is an error that names the specification file.
     - ``test_infeasible_cases_name_their_row[ugbw_1k]``.
   * - V12
     - Minor
     - A negative slew rate mid-loop gave a negative start-up bound, which counted as met, and the slew reason named the wrong edge.
     - The start-up bound is infinite where the output can't slew up, only a magnitude row takes the absolute value, M7's current is raised while the start-up row misses, and the reason names both edges.
     - ``test_max_row_is_not_a_magnitude`` in ``tests/test_sizing.py``.
   * - K1
     - Serious
     - The record reader held every finger to 40 nm, so the W/4 record, with fingers of 0.5 um, was refused by the build and sign-off counted both W/4 faults as not caught.
     - The 40 nm step is the sizing's own rule, and the reader holds the 10 nm drawing grid that the PCells need.
     - ``test_finger_width_just_off_the_grid`` in ``tests/test_record.py``, the finger tests in ``tests/test_sizing.py``, and faults ``pair_w_quarter_ugbw`` and ``pair_w_quarter_noise`` in the sign-off run.
   * - K2
     - Minor
     - The integrated-noise pass took the pair's flicker part already multiplied by its area as if it were per area, so it asked for no more area and the row stayed missed.
     - The pass takes the area that the room left by the white part gives, and the pair's area only grows during the pass.
     - The integrated-noise row of ``doc/miller_ota/sizing.md`` and the stretch note of the sign-off run.

Review of the sized block
-------------------------

A review of the tool-sized block, with the sizing run on further specifications and simulations of the extracted netlist, added these. They came without severities, so those are the project's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - Serious
     - The sizing holds its 20 % margin as if it were a limit, so ``light_fast.toml`` is refused at 56.51 dB of gain against 55 dB, and ``noise_loose.toml`` near 71 deg of phase margin against 60 deg.
     - The margin is a preference in the unit of its row, lowered towards the limit where it can't be held, and only a limit that can't be met refuses a specification.
     - Each row's margin is a named parameter in its own unit (``MARGINS`` in ``src/suwen/sizing/miller_ota.py``, 1.6 dB, 12 deg and 20 %). Where the full margins fail, the rows that the misses name go to their limits, and a bisection gives them back the largest share of their margins that settles. Only a miss at every limit, after the length sets and four gm/ID choices, refuses a specification. ``light_fast``, ``heavy_fast``, ``noise_loose`` and ``load_5pf`` are now sized, each row at its worst point on or inside its limit, and the record and report give every margin asked for, sized to and reached. Covered by ``test_case_sized_below_its_margins_names_the_row``, ``test_loose_noise_is_sized``, ``test_default_holds_every_margin_asked_for`` and ``test_infeasible_cases_name_their_row`` in ``tests/test_sizing_kit.py``, ``tests/test_sizing_common.py``, and ``make prediction`` (``doc/miller_ota/prediction.md``), which checks each sized case at tt on its schematic.
   * - D2
     - Serious
     - The sizing report predicts 78.0 dB of CMRR at ff and 125 degC, where a series common-mode source on the extracted netlist reads 63.5 dB, and ss reads higher than ff.
     - The engine's CMRR, PSRR and slew predictions are compared with the benches at every sign-off point, and a difference above 3 dB (20 % for the slew rate) is explained and mended or listed.
     - ``make rejection`` (``src/suwen/studies/rejection.py``) compares the three predictions with a sign-off run at every point (``doc/miller_ota/rejection.md``). The engine now solves the two halves of the pair and the mirror at their own bias, because the drain of M1 sits at the mirror's VGS and that of M2 at M6's, and that difference sets the CMRR when hot. The slew rate's rising edge adds the cut-off half's gate-to-well capacitance on the tail, and the slew bench reads the mean rate from 25 to 75 % of a 0.4 V step in place of the largest rate after a 1 ns edge. On the sign-off run of the re-sized block, CMRR is within 3 dB at 5 of 9 points (62.0 against 62.2 dB at ff and 125 degC) and PSRR at 9 of 9, and the slew rate is within 20 % at 8 of 9. The CMRR at the cold and ss points (up to 25.2 dB under the bench) and the slew rate at ss and -40 degC (28.5 % over) stay open as ``suwen:rejection_prediction``. ``tests/test_rejection_study.py``, ``tests/test_engine.py`` (the two halves against ngspice's own values at tt, -40 degC and ff, 125 degC, and the rising edge by hand), ``tests/test_slew_cmr_benches.py``.
   * - D3
     - Serious
     - After extraction the loop gain is 54.5 dB at vcm 0.25 V at ff and 125 degC, and 40 to 42 dB at 0.2 V at every corner at 125 degC.
     - Range rows, with the sizing holding the pair's headroom at the low end.
     - Rows ``range_cm_below`` and ``range_cm_above`` (C2) measure the input stage's part with the output held. The margin below misses 50 mV at the three 125 degC points and is open as ``miller_ota:spec:range_cm_below``. The buffer's part, where M6 runs out of headroom, waits for rows of the output range.
   * - D4
     - Serious
     - The sizing raises M7's current until the phase margin holds and never lowers it, so the supply current is not the least.
     - The raised current is lowered again by bisection, and a test shows that 5 % less misses the phase-margin goal.
     - ``least_source`` lowers M7 by bisection on its fingers, once the stretch steps have run, to the fewest that hold every binding row's goal and every stretch row that was met. The default went from 55 to 50 fingers and from 194 to 181 uA. ``test_m7_holds_the_least_current`` (5 % less M7 current misses the phase margin's goal at its worst point) and ``test_one_finger_less_of_m7_misses_a_goal`` in ``tests/test_sizing_kit.py``.

Review of the benches
---------------------

A fresh reviewer, given the requirements and the plan, hunted faults in the cmrr, psrr, slew and cmr benches and in ``make mc``, each with a failing case that it ran. Two more faults of the cmr bench were found by the tests written for it (B1 and B2).

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - Serious
     - An undriven output reads a flat loop gain of -22 dB, which the cmr bench took as a range reaching both rails, so both range rows passed.
     - The bench prints no margin when the loop gain at vcm is not above 0 dB.
     - ``test_undriven_output_fails_range_rows`` and the stand-ins at +0.1 and -0.1 dB in ``tests/test_slew_cmr_benches.py``.
   * - B2
     - Serious
     - When every step of the cmr search failed alike, its loop never ended, and only the run's time-out stopped it.
     - The search stops after 40 steps and prints no margin. A failed operating point ends the ngspice run at once.
     - ``test_failed_operating_point_stops_range_bench`` and the searches of 40 and 41 steps in ``tests/test_slew_cmr_benches.py``.
   * - E1
     - Serious
     - In the buffer, where the output follows vcm, the loop gain falls 1 dB within 17.6 to 45.6 mV below vcm at every point (40.1 mV at tt and 27 degC), while ``range_cm_below``, read with the output held, passed at six points, and no row held the buffer's range.
     - The cmr bench also searches with the output following vcm, and rows ``range_buffer_below`` and ``range_buffer_above`` hold those margins at 50 mV.
     - Rows in ``signoff run``, with the buffer's margin below open as ``miller_ota:spec:range_buffer_below``. A DC sweep of the buffer and a stand-in whose gain follows the output in ``tests/test_slew_cmr_benches.py``.
   * - E2
     - Serious
     - The margin above is read on the loop gain at 1 Hz, which holds while the tail starves. At the upper edge found at tt and 27 degC (vin 0.926 V) the tail carries 3.16 uA of its 40.14 uA and the unity-gain frequency is 1.85 MHz against 19.1 MHz at vcm.
     - The criterion is the one the requirement names, so it stays. The operating-range rows of UGBW and phase margin at the range ends will hold the tail.
     - Open as ``suwen:cmr_tail``, with the figures in ``doc/miller_ota/benches.md``.
   * - E3
     - Minor
     - ``cmrr_1k_mismatch`` sat at ff and 125 degC, where the matched CMRR is least, but its own statistic, mean - 3 sigma of 40 samples, reads least at ff and -40 degC (60.28 dB against 60.91 dB).
     - ``make mc`` runs 40 samples at all 9 points and fails when a row sits away from the point where the figure it is judged on reads least. Mean - 3 sigma of a spread in dB proved a poor tail where the matched CMRR is high: at ff and -40 degC it lay 14 dB under the least of 200 samples. So both rows are judged on every sample instead, and the CMRR row sits at ff and 125 degC, where the least sample reads least.
     - ``tests/test_monte_carlo.py`` (the pick by either figure in both orders, a case where the matched and the judged least points differ, and the per-sample lines of values.csv) and ``doc/miller_ota/monte_carlo.md``.
   * - E4
     - Minor
     - With a 1 ns step limit the slew bench read the largest rate 8.4 % low at tt and -40 degC, and with 10 ns input edges every point misses 10 V/us.
     - The bench steps by at most 0.1 ns, within 0.2 % of 0.05 ns, and the notes give the rates of both edges with 1 ns and 10 ns inputs at every point.
     - ``benches/miller_ota/slew.sp`` and ``doc/miller_ota/benches.md``. The edge dependence stays open in ``suwen:slew_rate``.
   * - E5
     - Minor
     - The kit's mismatch cards vary only the threshold, the mobility factor, W and L of each device, so the Monte Carlo holds no separate gds mismatch. A 3 % gds mismatch across M1 takes CMRR at tt and 27 degC from 83.07 to 72.59 dB on the schematic, below the least Monte Carlo sample there (77.9 dB).
     - ``make mc`` runs +-3 % of the gds of M1 and of M2 on the schematic beside the Monte Carlo tail and the note says what the cards leave out.
     - ``doc/miller_ota/monte_carlo.md`` and the netlist edit's tests in ``tests/test_monte_carlo.py``.

Review of the layout check and the benches
------------------------------------------

A review after the layout check and the rejection, slew and common-mode benches landed, with the sizing's own case records drawn by the layout generator and simulations of the extracted netlist, added these. They came without severities, so those are the project's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - Serious
     - The records that ``suwen size`` writes for ``heavy_slow.toml`` and ``light_slow_quiet.toml``, drawn at 37e564d, fail sign-off's LVS (out shorted to ibias, and to x) and DRC (CntB.a1, CntB.b and CntB.b2 on a row of contacts, and MIM.g on one cmim over 5,625 um2). Only the default record was ever drawn.
     - Two rows that share a gate strap may not put a strap and a dummy pad, or pads of two nets, at one finger place, and a short row's extra dummies go to the end contacted at its rail. Cc is a record field of equal units, each within MIM.g, drawn as a grid with one bottom plate sheet and bridged top plates and repeated in the schematic. ``make test`` draws a fixed list of records of other sizes and judges each with sign-off's DRC and LVS and the own checks.
     - ``make drawn`` in ``make test``: the default and nine records in ``tests/cases/records/`` (both case records, fingers halved and doubled, the pair at four times, Cc at 0.5 pF and at three units, Rz at its least and greatest), all clean at 55f3932 (``doc/miller_ota/layout.md``). ``tests/test_layout_rows.py`` (a short row whose split must move, one that no split mends, and the capacitor grid as one capacitor), ``tests/test_record.py`` (units just past MIM.g) and ``tests/test_drawn.py`` (the verdict on stand-in reports).
   * - F2
     - Serious
     - On the extracted netlist at ff the cmrr bench reads 55.2 to 71.0 dB at 125 degC and 97.4 to 77.2 dB at -40 degC for vcm 0.25 to 0.45 V. When hot, a low vcm leaves the pair little headroom, and when cold, a high vcm does the same to the tail. Even at 0.45 V the hot figure stays 9 dB under 80 dB.
     - The engine's CMRR prediction models both headrooms and the tail's output resistance, and the operating-range rows measure CMRR at both ends of the common-mode range.
     - The engine's CMRR now takes M1 and M3 at their own bias and follows the bench at ff and 125 degC within 0.2 dB (D2). The sizing's CMRR step lengthens the tail where that raises the worst point by 3 dB or more, which it does not for the default. The range rows wait for the operating-ranges work, and the row stays open as ``suwen:cmrr_1k``.

Review of the sizing at margins of preference
---------------------------------------------

A fresh reviewer, given the requirements and the plan, hunted faults in the sizing that holds margins as preferences, with 26 sizings of specifications of its own. Its cases are kept in ``tests/cases/specs/`` under the names below, and the severities are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R18-1
     - Serious
     - Without tt or 27 degC the nominal point was the first corner and the middle temperature as listed, so ``temps_hot_first.toml`` and ``temps_hot_last.toml`` (-40 and 125 degC in either order) gave 285 against 135 uA, and ``corners_ff_ss.toml`` against ``corners_ss_ff.toml`` 218 against 182 uA.
     - The nominal point is tt or the first of the specification's corners in the kit's order, at the temperature nearest 27 degC, the cooler of two.
     - ``test_order_without_tt_or_27_degc_does_not_matter`` in ``tests/test_sizing_kit.py``.
   * - R18-2
     - Serious
     - ``noise_16_i140.toml`` (16 nV/rtHz within 140 uA) was refused, although a larger thermal share of the noise or a longer length search sizes it at 127 uA.
     - The choices tried where the first can't hold the rows include a thermal share of 0.75 beside four of gm/ID. The length search still counts at most four sets that fail in full at one set of margins.
     - ``test_quiet_block_on_little_current_is_sized``. The count of length sets stays a weakness: a specification that only a fifth set meets is refused.
   * - R18-3
     - Serious
     - ``gain_61.toml`` (61 dB) was refused with no best prediction, although a pair at gm/ID 24 reaches 61.7 dB.
     - A pair at gm/ID 24 is one of the choices, and a screen that passes no length set raises the row with its best screened gain, or the headroom row with the roomiest set.
     - ``test_gain_reached_by_another_pair_gm_id_is_sized``, and ``beyond_reach_gain.toml`` at 61.5 dB, refused with its best of 61.35 dB, in ``test_infeasible_cases_name_their_row``. The gm/ID of each role is chosen from a list, not searched over the tables' range.
   * - R18-4
     - Serious
     - ``gain_60_5.toml`` (60.5 dB) lowered every row's margin, and the report named all seven, where only the gain missed.
     - The other choices are tried with the named rows at their limits and the others at their margins before every row goes to its limit, and after the bisection each named row gets its whole margin back where that still settles.
     - ``test_rows_that_hold_their_margins_keep_them``. The gain's miss there also names the UGBW and the phase margin, which lose part of their margins.
   * - R18-5
     - Minor
     - The report named rows sized to less than their margins that reached more than it anyway.
     - The rows named are those whose margin at their worst point is under the margin asked for.
     - ``test_short_of_names_only_rows_below_their_asked_margin`` in ``tests/test_sizing_common.py``.
   * - R18-6
     - Minor
     - ``vcm_05.toml`` (0.5 V common mode) was refused on the gain, where the tail's headroom binds, and a sizing that settled on the supply current named the noise.
     - The screen names the headroom row with the roomiest length set where no set keeps its headroom. The miss after three passes over the supply current names the supply current where it is the only row missed.
     - ``test_tail_headroom_that_no_length_keeps_is_named``. The second case was mended in the code and has no test of its own.
   * - R18-7
     - Serious
     - In ``cmrr_63_quiet.toml`` a tail of 1.4 um meets the 63 dB CMRR row but was left out by the 3 dB rule, and settling a longer tail dropped the slew rate and the integrated noise that earlier stretch steps had met.
     - A longer tail that meets the row is taken whatever its rise, and it is settled with the pair area, the currents and the held Cc of the earlier steps as floors. A step that is dropped says why in the report.
     - ``test_longer_tail_that_meets_cmrr_is_taken_and_keeps_the_slew_rate``.
   * - R18-8
     - Minor
     - The default's slew step was dropped by the 20 % that the stretch steps may add to the supply current, not by a binding row, while the report blamed the binding rows.
     - The note names the ``stretch_current`` parameter and quotes the current before M7 is lowered. The parameter is kept as a departure from the issue, which allows the step wherever the binding rows do. Without it the default would draw 290 uA against 181 uA for a slew rate that the engine over-reads by 28.5 % at ss and -40 degC, and the W/4 fault's UGBW would be predicted to fail at no point.
     - The report's stretch notes (``doc/miller_ota/sizing.md``). The departure is open as ``suwen:slew_rate``.
   * - R18-9
     - Minor
     - With the phase margin held at ss only (``pm_ss_only.toml``), the Rz choice maximised the phase margin over every point, and M7 stopped one or two fingers above the least.
     - The Rz choice is judged at the points that the phase-margin row covers.
     - ``test_m7_is_least_where_the_phase_margin_covers_one_corner``.
   * - R18-10
     - Minor
     - The default took 9.8 to 10.1 s under load, at the 10 s budget, and cases that lower their margins 26 to 38 s.
     - The slew pass ends once it passes what the stretch steps may spend, the pole-zero factors are taken once for each unity-gain search, and M2's cut-off point is looked up once for each operating point.
     - ``make bench-size`` (``doc/miller_ota/sizing_bench.md``). Cases that lower their margins still take 20 to 50 s.
   * - R18-11
     - Serious
     - Found while ``heavy_slow.toml`` was carried through sign-off, not by the reviewer. The rising edge was the lesser of the tail current into Cc and the tail node and (I7 - I5)/CL. Once M7 was lowered by bisection to little more than the tail, that gave 0.32 V/us and a start-up bound of 1.07 us, where the benches read 4.05 V/us and 0.10 us, and ``light_slow_quiet.toml`` kept M7 at 57 fingers for the start-up row alone.
     - Once x reaches ground, Cc hangs on the output beside the load, so M7 raises the output at the faster of (I7 - I5)/CL and I7/(CL + Cc). ``heavy_slow`` is now predicted at 4.76 V/us and 0.18 us, and ``light_slow_quiet`` holds M7 at 37 fingers.
     - ``test_load_edge_takes_the_faster_regime`` and ``test_rising_edge_takes_the_lower_limit`` in ``tests/test_engine.py``.

Review of the operating ranges
------------------------------

A fresh reviewer, given the issue of the operating ranges and the plan for it, hunted faults in the plan with simulations of the block of the time, before the sizing met the ranges (R13-1 to R13-11). Its high and medium findings are Serious here and its low ones Minor. R13-12 to R13-21 were found while the work was done, and their severities are the project's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13-1
     - Serious
     - The plan chose the pair's well tie by the lesser of the pair's headroom at the low end of the common-mode range and the tail's at the high end, and held the 50 mV floor at the ends. The body effect acts unequally at the two ends, so the rule picked the tail tie, which simulated 54.8 dB of gain at ff, 125 degC and vcm 0.25 V, against 58.0 dB with the well on vdd. With the floor at the ends the default specification was refused for tail headroom of -4 mV.
     - Every length set is screened with the well on the tail and on vdd as two sets, each with its gain at the low end of the common-mode range, and the cheaper that settles is kept (the tail first at equal cost). The 50 mV floor holds at the nominal common mode only, and at the ends the range rows judge what is left. The default now ties the well to vdd.
     - ``test_default_ties_the_pair_well_to_vdd``, ``test_committed_block_holds_every_range_end_by_prediction``, and the range rows of sign-off.
   * - R13-2
     - Serious
     - With the well on vdd the pair's VSB reaches 0.71 V at ff, 125 degC and vcm 0.25 V, past the tables' 0.4 V, so every set tied to vdd left the tables and was dropped unjudged.
     - The tables' VSB axis is 0, 0.4 and 0.8 V, three points as before, so the tables keep their size and time. Linear interpolation of the body effect between 0 and 0.4 V is off by under 2 mV of threshold at 0.2 V. A point past 0.8 V still stops the set with the point named.
     - ``tests/test_tables.py`` (the grid and the error past its end), ``tests/test_tables_kit.py`` (the table point at VSB 0.4 V and the off-grid points against operating points).
   * - R13-3
     - Serious
     - The swing bench held the output with 100 kOhm from the output to the virtual ground, which loaded the second stage and cost 1.2 to 2.2 dB of the gain read, where the sizing predicted the unloaded gain.
     - The swing bench uses 1 MOhm, and the sizing predicts its gain with that load beside M6 and M7, in the screen at the loop's first guess of M7's current.
     - ``test_swing_gain_matches_dc_slope``, ``test_holding_resistor_is_the_swing_benchs``.
   * - R13-4
     - Serious
     - Margins are one number a row, so a range end that binds either raises the current at every point to hold the whole margin there or lowers the row's margin, which the record then reports for the nominal points too. At 12 uA and ss, -40 degC the block of the time read 63.0 deg of phase margin.
     - The ends are sized to half of each row's margin (``range_share``), because they already stack the range's extreme on the corner and temperature. The record's ``[margin.*]`` tables are read at the nominal points, and the report gives every end with its goal, worst figure and point.
     - ``tests/test_sizing_common.py`` (an end judged at half its margin, just past its goal, the worst judged point in either order), and the operating-ranges table of ``doc/miller_ota/sizing.md``.
   * - R13-5
     - Serious
     - The plan took the input capacitance from M2, whose gate is inp. Measured at inn in an inverting gain of -1 it was 0.55 to 0.63 pF with the tail tie and 0.75 to 0.79 pF with the vdd tie, and the whole gate capacitance would set Cf 1.8 times too large. The row at 100 kOhm passes even at half the rule's Cf, so it can't test the rule.
     - The input capacitance is M1's: half its gate-source part, its gate-drain part raised by the swing of the mirror's diode, its gate-to-well part whole with the well on vdd and half on the tail, and 20 fF of routing, taken where it is largest. The report states the rule with the user's own capacitance at inn added. The row can still not tell a Cf that is half the rule's.
     - ``test_input_capacitance_against_simulation`` (0.444 pF measured at tt and 27 degC against 0.495 pF from the sizing, held within -5 % and +25 %), ``test_record_holds_the_input_capacitance_at_its_largest``. That the row can't test the rule stays open as ``suwen:feedback_rule``.
   * - R13-6
     - Serious
     - Nine times the points: a specification with a narrower common-mode range took 97 s to size against 5.6 s without ranges, against the 10 s budget.
     - The loop judges the ends only once a pass settles, and the ends that a settled pass missed join the loop's points. Operating points are kept between checks, the load's ends share their corner's, an end predicts only its own rows, and a check of every point keeps the loop's Rz. The default sizes in 32.7 s (``make bench-size``), which misses the budget.
     - ``make bench-size`` (``doc/miller_ota/sizing_bench.md``). Open as ``suwen:sizing_time``.
   * - R13-7
     - Serious
     - ``suwen limits`` gave the swing and inverting rows of a case the block's bounds, its Cf, its output end and temperatures, and still refused any bias current other than 10 uA.
     - Each own row named ``range_<kind>_...`` takes the bound of its kind's target, the specification's temperatures and range ends, and ``out_room``. The inverting row takes cf from the record given with ``--record``, which ``make case`` passes, and fails without one. A row whose range the specification lacks is left out. A bias current other than the decks' default goes to the corners' parameters.
     - The range tests of ``tests/test_limits.py``.
   * - R13-8
     - Serious
     - Nothing held the block's range rows equal to the specification's ranges, so a changed range would be sized and not judged.
     - The configuration written for the default specification and record must equal the committed one, range rows included.
     - ``test_configuration_follows_the_committed_one``.
   * - R13-9
     - Minor
     - The plan checked only the nominal common mode against the output range, but the buffer's output sits at each end of the common-mode range.
     - Both ends of the common-mode range must lie in the output range at supply_min. The bias range is not tied to the supply-current row, which is judged at the nominal bias only.
     - ``test_bad_range_names_file_field_and_reason``.
   * - R13-10
     - Minor
     - The older cmr rows judge a 1 dB fall within 50 mV of vcm, beside the new rows at the ends, and the plan had no CMRR at the ends of the common-mode range.
     - The cmr rows are kept as they were. A stretch row ``range_cmrr_cm`` reads cmrr_1k at both ends of the common-mode range.
     - Sign-off's ``range_cmrr_cm`` row, open as ``suwen:range_cmrr_cm``.
   * - R13-11
     - Minor
     - With the well on vdd the pair's headroom grows with vdd, and sign-off runs ff only at 1.32 V. The gain at ff, 125 degC and vcm 0.25 V read 0.43 dB less at 1.08 V.
     - Not mended. The crossings outside CI include ff at 1.08 V at the ends of the common-mode range.
     - Open as ``suwen:crossings``.
   * - R13-12
     - Minor
     - Found by the new tests: a common-mode range whose high end lay past supply_min crashed the specification reader with a TypeError, because the message of a bound without a low end could not be written.
     - The message reads "at most" the high end.
     - ``test_bad_range_names_file_field_and_reason`` (the high end 1 mV past supply_min).
   * - R13-13
     - Minor
     - With the well on vdd, ``beyond_reach_gain.toml`` (61.5 dB) is sized, so the test that it is refused failed.
     - The case stays, with its comment saying what changed, and a test that it is sized with the well on vdd. ``gain_63.toml`` takes its place just past the screen's new best of 62.69 dB over the choices of gm/ID.
     - ``test_gain_reached_with_the_well_on_vdd_is_sized``, ``test_infeasible_cases_name_their_row``.
   * - R13-14
     - Serious
     - The block sized for the ranges failed DRC (V1.b, Via1 space) where the pair's well on vdd meets the tail's vias, and the record with Rz at its greatest length did not build, because the lower cell left the resistor's channel short.
     - With the well on vdd the frame's two jumpers start at the pair's own ring and put Via1 on the ring, the frame and the bias rows' ring, in place of two pairs of jumpers 0.7 um apart. A long Rz lifts the bias rows off the pair's frame until its via stack keeps 0.6 um under the vdd rail.
     - ``make drawn`` on every record, ``rz_greatest`` and ``well_tail`` among them.
   * - R13-15
     - Minor
     - The screen's refusal of a gain named no point, so a common-mode range that no length set holds read like a gain row out of reach at the nominal point.
     - The screen names the condition where its best set's gain is least: the nominal common mode, the buffer at the low end of the common-mode range, or the output held at an end.
     - ``range_cm_low.toml`` in ``test_infeasible_cases_name_their_row``, whose best set misses in the buffer at vcm 0.15 V with one choice of gm/ID and with the output held at 0.15 V with another.

   * - R13-16
     - Serious
     - Found by a new off-grid check of the tables: between two VSB lines the tables read each quantity at one VGS and interpolated it linearly, so with the well on vdd the pair's current density read up to 17 % high and its gm/ID up to 10 % high at VSB 0.2 V (L = 1.4 um, gm/ID 17, tt and 27 degC). The sizing then took the pair's gain at the low end of the common-mode range 0.7 dB above what sign-off measured.
     - Each VSB line is moved along VGS by its threshold's distance from the threshold at the VSB asked for, and read in the logarithm of every positive quantity. The threshold between the lines follows the square root of 0.8 V plus VSB. The same points now read within 1 % of gm/ID and 1 % of the current density.
     - ``test_current_between_vsb_lines_follows_the_threshold`` in ``tests/test_tables.py``, and two pair points at VSB 0.2 and 0.6 V in ``test_off_grid_lookup_against_operating_point``.
   * - R13-17
     - Serious
     - With the mended tables the first choice of gm/ID held the ranges only with the phase margin lowered to 3 deg and 347 uA, where a pair at gm/ID 21, sized as the first choice, held every margin at 192 uA and one at gm/ID 24 at 146 uA. The margins were lowered before any other choice was tried.
     - Every choice of gm/ID and thermal share is tried at the full margins, in the parameters' order, before any margin is lowered. The default now sizes at gm/ID 21 with every margin held, at 274 uA (R13-21), and ``load_5pf`` and ``light_fast`` hold every margin too. The choice is the first in the list that settles, not the one of least current.
     - ``test_case_held_at_full_margins_by_another_choice``, ``test_default_holds_every_margin_asked_for``. That the search takes the first choice that settles stays open as ``suwen:sizing_search``.
   * - R13-18
     - Minor
     - The slew bench steps the buffer from vcm to vcm + 0.4 V, past the high end of the common-mode range that the specification now states, and at ss and 1.08 V the tail runs out of headroom on the rising edge with the pair's well on vdd. The slew row reads 6 to 8 V/us at ss while the sizing predicts it met.
     - Not mended here, because the bench's step belongs to the slew row's own definition.
     - Open as ``suwen:slew_rate`` and ``suwen:rejection_prediction``.

   * - R13-19
     - Serious
     - Found by ``make load-area``: the default specification sized for 0.5 pF gave M8, M5 and M7 odd finger counts (9, 53 and 239), and the layout refused to draw it, because a shared row has only two ends for odd fingers.
     - The fold cuts the bias block where a third odd finger needs a row end, and a block with three odd counts takes three rows or more, because two rows would put two odd ends under the shared strap. No count or size changes.
     - ``bias_odd`` in ``make drawn`` (M8, M5 and M7 at 5, 21 and 107 fingers), the folding tests of ``tests/test_layout_rows.py``.
   * - R13-20
     - Minor
     - ``make load-area`` set the default's load to 5 pF, outside the specification's load range of 0.5 to 4 pF, and the specification was refused.
     - The study takes the load range out of each specification it writes, so each load is sized on its own.
     - ``make load-area`` (``doc/miller_ota/layout.md``).

   * - R13-21
     - Serious
     - Found while the figures of the landing were checked: the default sized through the search draws 274 uA (243 uA before the slew step), while the same specification with gm/ID 21 as its first choice settles at 192 uA. The ends of the ranges that the first choice's passes found stay among the loop's points for every set and choice after it, and the gain with the output held, which rests on M7's current, can then miss in a set's first pass and fail the set as too short.
     - Not mended in this landing. The ends could be cleared for each set, or the gain's miss at an end taken as a miss of lengths only once M7 has settled.
     - ``test_search_draws_no_more_than_its_choice_sized_first``, a listed miss (xfail). Open as ``suwen:sizing_path``.

Found in use
------------

A session that ran the README's commands on a fresh clone, as a new user would, found U1, and one that drove the buffer's input through a series resistance found U2. Their severities are the project's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - Serious
     - On a fresh clone with an empty HOME, plain ``make`` built the views from the committed record but neither the tables nor the sizing, so sign-off's ``[[rebuilt]]`` found no ``build/design/miller_ota/sizes.toml`` and the run ended ``SIGNOFF FAIL``. CI ran only ``make test``, which sized first, so it stayed green.
     - ``make`` builds the tables and sizes the block before sign-off. ``make test`` runs the tests and then plain ``make``, and ``.ci/run`` runs ``make test`` alone, so CI's one sign-off run is the one that ``make`` gives a new user.
     - ``tests/test_make.py`` (the order of tables, sizing and sign-off in a dry run of each command, one sign-off run in ``make test``, and ``make test`` as the only make command of ``.ci/run``), ``.ci/run``, and the runs of both commands in either order on fresh clones with an empty HOME whose times the README gives.
   * - U2
     - Minor
     - No document said that the loop figures are read with inp driven directly, and a resistance in series with inp lowers them.
     - ``doc/miller_ota/sized_block.md`` names the source that they assume.
     - No bench, the documents only.
