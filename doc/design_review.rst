Design review of the plan
=========================

The plan was reviewed before any design work by three reviewers who had only the requirements and the plan, each hunting one kind of failure with a failing case. A second review of the plan added two cases, and a review of the signed-off first cut added four, which came without severities, so those are the project's. This table keeps every finding with its severity, the fix now in the plan or the design, and the test or run that covers it. Where the covering part is not built yet, the row names the part and its open row in ``signoff/pending``.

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
     - Faults ``pair_w_quarter_ugbw`` and ``pair_w_quarter_noise`` in ``signoff/miller_ota.toml``, both caught. The UGBW catch is narrow (9.60 MHz at one point of nine), as ``doc/miller_ota/first_cut.md`` records. The sizing report waits for ``suwen:sizing``.
   * - R2
     - Serious
     - A pair device of 6 fingers splits 2+1 between the rows of an ABBA/BAAB array, so the centroids of M1 and M2 differ by a third of the row pitch.
     - Pair devices take a multiple of four fingers, mirror devices a multiple of two, and every finger width is a multiple of 40 nm.
     - ``tests/test_record.py`` (finger count and finger width just past each rule). The centroid measurement on the GDS waits for ``suwen:layout_check``.
   * - R3
     - Serious
     - CI regenerates views in their committed paths before sign-off, so ``[[rebuilt]]`` compares a file with itself and a stale view lands.
     - Generators write under ``build/``. Only ``make views`` copies to the committed paths, and CI never runs it.
     - ``[[rebuilt]]`` entries for the schematic, symbol and netlist in ``signoff/miller_ota.toml``. ``.ci/run`` runs ``make built`` and ``make test``.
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
     - First cut: 128 um2 per pair device and 96 um2 per mirror device. Row ``noise_100k`` in ``signoff run``. The engine's noise model (thermal and flicker of pair, mirror, second stage and tail) is held to current injections in the full small-signal solution in ``tests/test_engine.py``, and to the noise bench within 10 % at tt in ``tests/test_first_cut.py``. The sizing of the areas waits for ``suwen:sizing``.
   * - R7
     - Serious
     - The pair's VSD at 125 degC was never checked, and the VDS grid was too coarse to show the loss of gain.
     - Pair and tail keep VSD at least 50 mV above VDsat at every corner and temperature, and the op bench prints both VSDs.
     - ``doc/miller_ota/first_cut_probe.md`` (VSD minus VDsat of M1, M2 and M5 at every corner and temperature on the schematic). The table grid has 25 mV VDS steps up to 0.3 V (``test_plan_grid`` in ``tests/test_tables.py``).
   * - R8
     - Serious
     - With the second stage at 150 to 200 uA, cutting Cc to a quarter may still leave 61 to 73 deg of phase margin.
     - gm6 is sized from the phase-margin target and no larger, and the Cc/4 circuit is predicted.
     - Fault ``cc_quarter`` (row ``phase_margin``) in ``signoff run``.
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
     - Waits for ``suwen:stretch_benches``.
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
     - Row ``offset_3sigma`` in ``signoff run``. The engine's bound is the mean plus 3.5 sigma (``offset_bound`` in ``src/suwen/engine/mismatch.py``). The mismatch card agrees with a Monte Carlo of 400 pairs within 12.8 % at three areas and two lengths of both devices (``make mismatch``, ``doc/tables_mismatch.md``, tests in ``tests/test_mismatch.py``). Sizing to the bound waits for ``suwen:sizing``.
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
     - Rule written into the ``suwen:stretch_benches`` and ``suwen:mc`` rows.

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
     - ``cmrr`` in ``src/suwen/engine/two_stage.py``, held to the full small-signal solution within 0.5 dB in ``tests/test_engine.py``. It predicts 67.7 to 76.1 dB on the schematic in ``doc/miller_ota/first_cut_probe.md``. The bench waits for ``suwen:stretch_benches`` and the sizing for ``suwen:sizing``.
   * - C2
     - Serious
     - The op bench prints VSD of the pair and the tail after extraction, not the margin to saturation, because the extracted netlist renames the devices.
     - An input common-mode range figure, the margin above and below the common mode before the loop gain falls by 1 dB, read on the extracted netlist.
     - Waits for ``suwen:op_headroom`` and ``suwen:stretch_benches``.
   * - C3
     - Serious
     - Sign-off does not run the antenna rules.
     - ``make test`` runs the kit's antenna deck on the block.
     - Waits for ``suwen:antenna``.
   * - C4
     - Minor
     - The generated schematic is a grid of devices with net labels.
     - The generator draws the topology with wires and sizes.
     - Waits for ``suwen:schematic_view``.
