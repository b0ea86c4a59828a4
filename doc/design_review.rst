=============
Design review
=============

The architecture of wavestrike was reviewed once, before design work began,
by reviewers who had only the specification and the architecture. Each
reviewer looked for one kind of failure across the whole design (ordinary
operation, limits, errors and mode changes, budgets) and reported only faults
that could be shown with a concrete case, several of them with short ngspice 45
runs on the IHP SG13G2 kit. Every finding led to a fix in the architecture.
Each row below gives the failing case, its severity, the fix and the test or
run that covers it. The project is at step 1 of the order of work (the
architecture, section 13), which is critical charge on the CI sample of
sg13g2_inv_1 and sg13g2_nand2_1. A row whose test belongs to a later step
names that step. Cases that the review worked through and found to hold (the
design review of the architecture, section 3) are not listed.


1 Serious findings
==================

The serious findings and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CI sample took the whole library grid of sg13g2_inv_1 and
       sg13g2_nand2_1 (540 conditions, 3,240 Q_CRIT points at 1.7 to 2.2 s
       each and 25,920 generated-width runs), and two fault copies rebuilt
       all of it. CI needed about 373 CPU minutes, or 187 minutes on two
       cores, against the limit of 60 minutes.
     - serious
     - The sample is the two cells at S_T = S_L = 1 and C_L of 2 and 5 fF on
       the full VDD and TEMP grid, which takes 252 bisections (the sample plan
       in ``wavestrike/conditions.py``). A fault's build rebuilds one cell.
       The CI budget of the architecture, section 11, is derived from measured
       times and must be measured again in step 1.
     - ``.ci/run`` prints the wall time of each step, and
       ``wavestrike characterise --sample`` prints its point and transient
       counts. The measured CI times on two cores are in the datasheet,
       section 8. Each of the three critical-charge faults rebuilds
       sg13g2_inv_1 alone.
   * - 2
     - A ``[[rebuilt]]`` entry could never pass, because signoff compares a
       committed file that is not Liberty with the rebuilt one word for word.
       The library header named the commit that wrote it, and a file cannot
       hold the hash of the commit that contains it, so every landing differed.
     - serious
     - CI plays back the sample it has just built, and
       ``signoff/sample.toml`` names no ``[[rebuilt]]`` entry. The ``.set``
       files written by ``wavestrike/tables.py`` hold no commit, command or
       date. Provenance goes to ``lib/MANIFEST`` and the datasheet, which are
       not built yet (step 4).
     - ``tests/test_spice.py`` (two builds of the same sample are
       byte-identical).
   * - 3
     - The fault "strike placed on the wrong output state" on inv_1 with
       A = 0 was never caught. Planted in the truth-table mapping it was
       overruled by the operating point or stopped the build at the state
       check, and planted in the strike direction it stopped the build at the
       check that the toward-rail strike never upsets (failed at 2000 fC),
       while signoff counts a stopped build as no catch.
     - serious
     - Both strike directions are struck the same way at every vector. Each
       outcome, a Q_CRIT or the mark ``no_upset`` (no upset below 2000 fC),
       is a result in the library that the playback compares, and a mark that
       disagrees with the direct run scores a ratio of 10 in qcrit_error. The
       fault's patch goes where ``decks/qcrit.sp`` turns the operating point
       into a strike direction, so values and marks trade places.
     - The ``[[fault]]`` entry ``wrong_output_state`` of
       ``signoff/sample.toml``, whose patch is
       ``tests/faults/wrong_output_state.patch``. It is caught by qcrit_error
       with a ratio of 10. ``tests/test_qcrit.py`` checks that the toward-rail
       strike is recorded as ``no_upset``.
   * - 4
     - On the plateau of inv_1 (A = 0, 1.2 V, 25 °C, 2 fF) the generated
       width was 856, 1163 and 1733 ps at LET 20, 27 and 40, so interpolation
       in log LET was 6.3% off at LET 27, and at LET 3 it gave 76.1 ps against
       89.5 ps direct (3.0 times the bound). VDD steps of 0.1 V were estimated
       from measured restoring currents to miss by 6.4% at 0.85 V.
     - serious
     - LET_TH is a table of its own, and width is interpolated linearly in
       LET / LET_TH. The VDD grid gains 0.85 and 0.95 V, which is in place in
       ``wavestrike/conditions.py`` and used by the critical-charge sample.
       Every grid interval is checked at its midpoint and split while it
       misses half its bound.
     - The midpoint checks in the grid report and generated_width_error at
       LET points near threshold and on the plateau are not built yet, step 3.
   * - 5
     - With A0 = 0 and A1 = 1, mux2_1 pin S turns a 212.5 ps pulse into a
       positive 240.6 ps output, and with A0 = 1 and A1 = 0 into a negative
       185.4 ps output. A table keyed by pin and input polarity holds only one
       of them, so a path sensitised the other way is 30% off with the wrong
       polarity.
     - serious
     - Tables and LUT columns are keyed by pin and side vector and record the
       output polarity. Paths are chained on that polarity, and playback
       covers every sensitising vector.
     - A test on mux2_1 pin S in both side states is not built yet, step 5.
   * - 6
     - A forced "Timestep too small" at step 4 of a 16-step bisection left a
       partial plot that ``meas`` read as no upset. The tagged line parsed and
       ngspice exited with 0, so Q_CRIT came out as 26.27 fC against 19.45 fC
       and was cached.
     - serious
     - Every transient prints the end time it reached. ``wavestrike/spice.py``
       fails the whole deck when that time falls short of the stop time, on
       any "aborted", "Timestep too small", "Error" or "failed!" line other
       than an expected no-crossing measure, and when the end mark is missing.
       A failed deck is never cached. The playback bench makes the same checks
       with its own reader.
     - ``tests/test_spice.py`` (garbled log, log with an aborted transient)
       and ``tests/test_ngspice_behaviour.py`` (partial plot of an aborted
       transient, with a short deck).
   * - 7
     - Without ``destroy all``, 600 transients of 1.2 ns in one session took
       ngspice to 80 MB, against 17.6 MB with it after each point. A deck
       holding a whole cell would have needed about 8 GB, and eight workers
       about 64 GB.
     - serious
     - ``decks/qcrit.sp`` runs ``destroy all`` after every transient. A deck
       holds at most 200 points, and ``wavestrike/measure/qcrit.py`` refuses
       to make a larger one.
     - ``tests/test_ngspice_behaviour.py`` (a plot kept after every
       transient, freed by ``destroy all``). The peak memory of the largest
       deck, reported by the full run, is not built yet, step 2.
   * - 8
     - Committing the library would have put about 155,000 table values of
       release 1 (1.5 to 2.5 MB) into the repository as bulk results.
     - serious
     - Table models are rebuilt by the main job under ``build/`` and never
       committed. Only the additive LUT files of the last full run are
       committed, in ``lib/``.
     - No test is needed beyond the layout, in which git ignores ``build/``.
       The LUT files are not built yet, step 4.


2 Minor findings
================

The minor findings and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Sixteen logarithmic halvings of the bracket from 0.1 to 2000 fC leave
       a bracket ratio of 1.00015, not the 1.0001 that was stated.
     - minor
     - The bisection takes 14 halvings, which leave a ratio of 1.0006, far
       inside the 2% bound (``BISECTION_STEPS`` in
       ``wavestrike/conditions.py``).
     - ``tests/test_qcrit.py`` (bisection limits, and inv_1 Q_CRIT of
       19.45 fC at A = 0, 1.2 V and 25 °C within 2%).
   * - 10
     - signoff refuses a corner that has no ``process`` key.
     - minor
     - Every corner of ``signoff/sample.toml`` and of the limits file it
       includes has ``process = "tt"``.
     - The CI step ``signoff run signoff/sample.toml``, at sixteen corners.
   * - 11
     - A non-inverting ideal delay line, used as the second simulation for
       propagated width, cannot catch a swapped output edge in an inverting
       cell.
     - minor
     - The second simulation is an ideal inverting element (a B-source with
       a delay).
     - Not built yet, step 5.
   * - 12
     - The rule "refine until no grid cell straddles the no-SET boundary"
       never ends, because some cell always holds the boundary.
     - minor
     - LET_TH is stored as a table, and width is held above it.
     - Not built yet, step 3.
   * - 13
     - The playback that fits the CI budget covers only S_T = S_L = 1.
     - minor
     - ``signoff/library.toml`` plays back every size pair at each full run
       and release.
     - Not built yet, step 2.


3 Second review
===============

A second reading of the architecture and the specification produced six cases,
found by reasoning and not by simulation. Case 2 concerns critical charge and
was run on the CI sample. The other five concern parts that are not built yet.
Their rules are written into the reasons of their rows in ``signoff/pending``,
where they stay until the part and its check exist. The cases are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Just above LET_TH the width grows as the square root of
       (LET / LET_TH - 1). With 80 ps at twice LET_TH, linear interpolation
       between 1 and 1.25 gives 10 ps at 1.0625 against 20 ps, 5 times the
       2 ps bound.
     - serious
     - Near threshold, width is to be held against sqrt(LET / LET_TH - 1)
       with simulated points close to 1, and played back at about 1.05 and
       1.2 times LET_TH.
     - Not built yet, step 3. Row ``scope:generated_width_threshold``.
   * - 15
     - The grid proof checks one axis at a time at half the bound, so errors
       of 0.9% in VDD, TEMP and C_L of the same sign add to about 2.7%
       against 2% at a cell centre such as 0.825 V, -7.5 °C and 3.5 fF. No
       signoff corner lay below 0.90 V at low temperature.
     - serious
     - ``signoff/sample.toml`` adds a corner at the centre of every VDD and
       TEMP grid cell of the sample (twelve corners, from 0.825 V and
       -7.5 °C to 1.15 V and 75 °C), played back by signoff against the full
       bound at C_L = 3.3 fF, which lies inside the 2 to 5 fF interval. The
       midpoint checks along single axes are not built yet.
     - The CI step ``signoff run signoff/sample.toml``. In its run in CI at
       commit 5d6fc23 on 2026-12-19, the worst qcrit_error_ratio at 0.825 V,
       -7.5 °C and 3.3 fF was 0.18 (sg13g2_nand2_1, A = 0, B = 0), and 0.29
       over all sixteen corners, so the case does not fail for critical
       charge (datasheet, section 5).
   * - 16
     - Rows are simulated at the same absolute LETs but looked up by
       LET / LET_TH. With LET_TH of 1.7 at 1.10 V and 1.9 at 1.20 V, a query
       at 1.15 V and LET 80 needs a normalised LET of 44.4, beyond the 42.1
       that the 1.20 V row reaches, so a query inside the study range has no
       data.
     - serious
     - Every row is to be simulated at one common set of normalised LETs,
       from just above 1 to the largest that any query can need, above LET 80
       where necessary.
     - Not built yet, step 3. Row ``scope:generated_width_common_let``.
   * - 17
     - Where a 50 ps input is filtered and a 100 ps input passes, a query at
       75 ps lies between a mark and a value and cannot be answered, and a
       chained stage output below 50 ps is refused by the next stage.
     - serious
     - The least passing T_IN of each row is to be found by bisection, and
       T_OUT tabulated from that threshold upwards, below 50 ps too, with
       playback points near it.
     - Not built yet, step 5. Row ``scope:propagated_width_threshold``.
   * - 18
     - Propagation tables are measured with 20 ps input edges only. Through
       ten mux2_1 data inputs driven by 60 ps edges, 3 ps of width change a
       stage that the table does not hold adds up to about 30 ps, or 15%.
     - serious
     - An input edge axis is to be added to the propagation tables, and the
       output edge times stored and passed from stage to stage.
     - Not built yet, steps 5 and 7. Row ``scope:propagated_width_edges``.
   * - 19
     - The chain filters any pulse shorter than the stage delay. In buf_4,
       with 35 ps in each internal stage, a 60 ps pulse can pass while the
       rule predicts none, and the count of filtered short pulses is then all
       of them by construction.
     - serious
     - Filtering is to follow the measured propagation threshold, and the
       count of filtered and passed short pulses is to come from the stage
       outputs of the ngspice path run.
     - Not built yet, step 7. Row ``scope:paths_filter_rule``.
