=============
Design review
=============

The architecture of wavestrike was reviewed once, before design work began,
by reviewers who had only the specification and the architecture. Each
reviewer looked for one kind of failure across the whole design (ordinary
operation, limits, errors and mode changes, budgets) and reported only faults
that could be shown with a concrete case, several of them with short ngspice 45
runs on the IHP SG13G2 kit. Those runs and their figures are recorded in the
design review of the architecture, section 1. The project has not repeated
them, so the rows below describe each case without its figures, except where
a row names a run of the project's own. Every finding of that review led to a
fix in the architecture, while a later review's rows say where a fix is not
built yet. Each row gives the failing case, its severity, the fix and the
test or run that covers it. The project has built critical charge of all
seven cells over every axis (the architecture, section 13, steps 1 and 2),
and generated width on the CI sample and, at two size pairs, in the library
(step 3). A row whose test belongs to a later step names that step. Cases that
the review worked through and found to hold (the design review of the
architecture, section 3) are not listed.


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
       sg13g2_nand2_1 (540 conditions, 3,240 Q_CRIT points and 25,920
       generated-width runs), and two fault copies rebuilt all of it. At the
       point times that the review measured, CI needed about three times the
       limit of 60 minutes on two cores.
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
       width grows in proportion to LET, so interpolation in log LET missed
       the 5% bound between LET 20 and 40, and near the threshold it missed
       by several times the bound. VDD steps of 0.1 V were estimated from the
       restoring currents to miss the bound at 0.85 V.
     - serious
     - LET_TH is a table of its own, and width is interpolated linearly in
       LET / LET_TH. The VDD grid gains 0.85 and 0.95 V, which is in place in
       ``wavestrike/conditions.py`` and used by the critical-charge sample.
       Every grid interval is checked at its midpoint and split while it
       misses half its bound.
     - The midpoint checks in the grid report and generated_width_error at
       LET points near threshold and on the plateau are not built yet, step 3.
   * - 5
     - With A0 = 0 and A1 = 1, mux2_1 pin S turns a positive input pulse
       into a positive output pulse, and with A0 = 1 and A1 = 0 into a
       negative one of another width. A table keyed by pin and input polarity
       holds only one of them, so a path sensitised the other way is far off
       with the wrong polarity.
     - serious
     - Tables and LUT columns are keyed by pin and side vector and record the
       output polarity. Paths are chained on that polarity, and playback
       covers every sensitising vector.
     - A test on mux2_1 pin S in both side states is not built yet, step 5.
   * - 6
     - A forced "Timestep too small" at step 4 of a 16-step bisection left a
       partial plot that ``meas`` read as no upset. The tagged line parsed and
       ngspice exited with 0, so a wrong Q_CRIT of sg13g2_inv_1 was reported
       and cached.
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
     - Without ``destroy all``, every transient in one session keeps its
       plot, so the memory of a deck holding a whole cell grows with its
       point count, and eight such decks at once would not fit the machine.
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
     - ``tests/test_qcrit.py`` (bisection limits, and inv_1 Q_CRIT at
       A = 0, 1.2 V and 25 °C within 2% of a second simulation).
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
was run on the CI sample. Cases 1 and 3 concern generated width, which is
built on the CI sample. The other three concern parts that are not built yet.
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
     - Built in step 3 (datasheet, section 12): the width is held against
       LET / LET_TH, interpolated in sqrt(ν - 1) up to 1.5 with zero width at
       1, on nodes from 1.02. ``tests/test_generated_tables.py`` checks both
       pieces off the grid in every axis and in the last interval, and a
       query just below and just above LET_TH. The CI row
       generated_width_error plays it back at ν 1.02, 1.05, 1.15, 1.35,
       1.55, 2.4 and 3 and at LET 70 (datasheet, section 13.2).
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
       grid proof of the library checks the centre of every C_L × VDD × TEMP
       grid cell at S_T = S_L = 1 against half the bound.
     - The CI step ``signoff run signoff/sample.toml``, and the grid proof of
       ``wavestrike characterise``. In the two-core CI run at commit f79a433
       on 2026-12-20 the worst qcrit_error_ratio over all sixteen corners was
       0.34 (sg13g2_inv_1 at 0.825 V, 75 °C, S_T = 2, S_L = 4). In the
       library run at commit fc9975e the worst of 2,304 centre checks of the
       seven cells was 0.39 (sg13g2_buf_4, A = 1, 3.5 fF, 1.05 V, 75 °C), so
       the case does not fail for critical charge (datasheet, sections 4
       and 8). ``tests/test_gridproof.py`` covers the centre checks and the
       splits they cause.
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
     - Built in step 3: every row is simulated at the common nodes of
       ν up to its own ceiling (row 21).
       ``test_every_corner_row_of_an_in_range_query_holds_its_nu`` queries
       400 random points at LET 80 on a table of random LET_TH, and the
       LET 70 point of generated_width_error is played back in CI.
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


4 Review of the generated-width plan
====================================

One reviewer with the specification and the architecture looked for faults
in generated width and the library's sign-off before either was built, with
short ngspice runs of a stand-in bias-dependent source. Its figures are in the
design review of the architecture, section 4, and were not repeated here. The
architecture was changed for each of the four findings, which are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The release budget counted critical charge only. With generated width
       and the grid proof added at the plan's own unit costs, the first
       release needed several times the two hours allowed on eight cores.
     - serious
     - Four cuts of the cost of a row, each taken only with a side-by-side
       comparison over the sample: bisection runs stop at the first VDD/2
       crossing, brackets start from the neighbouring row and are proved at
       both ends, runs over 2 ns may take a 10 ps step, and the full run is
       timed against the goal.
     - Bisection runs stop at the first crossing (step 2, and LET_TH in
       step 3). Width runs end once the node has recovered, and runs whose
       stop estimate passes 3 ns take 10 ps Gear steps, after
       ``bench/width_levers.py`` kept every point of the sample within a
       quarter of its bound (datasheet, section 13.5). The neighbouring
       bracket is not built. The full run's time belongs to step 3's second
       half, the library.
   * - 21
     - One normalised-LET ceiling for the whole grid, set by the least LET_TH
       of all rows, ran rows with a high LET_TH far beyond LET 80.
     - serious
     - Each row runs up to LET 80 over the least LET_TH among the rows that
       share a grid cell with it.
     - ``test_every_corner_row_of_an_in_range_query_holds_its_nu`` and the
       ceiling tests of ``tests/test_generated_tables.py``.
   * - 22
     - Recounted with generated width, the sample's vector and size
       combinations, sixteen playback corners and the fault rebuilds, CI
       missed 60 minutes on two cores.
     - serious
     - Each fault's build starts from the sample's cache and rebuilds only
       the metric its row judges, and the cuts of row 20 apply to the sample
       and the benches.
     - The fault builds of ``signoff/sample.toml`` rebuild one metric of one
       cell (``--metrics qcrit`` or ``--metrics generated``) from the
       sample's cache, so the polarity fault in the model writer runs no
       simulation. CI's step times on two cores are in the datasheet,
       section 11.
   * - 23
     - Playback at fixed LETs fails just above threshold by construction,
       because the width grows as the square root of (LET / LET_TH - 1) and
       a LET_TH error of a fraction of a percent moves it far past its bound
       or turns it into "no SET".
     - serious
     - Playback points are placed in LET / LET_TH relative to the bench's
       own direct LET_TH (1.02, 1.05, 1.15, 1.35, 1.55, 2.4 and 3) plus
       LET 70, and LET_TH is played back as a figure of its own. Both rows
       are in the locked limits of generated width, which hold every width
       to 5% or 2 ps.
     - The two spec rows in CI (datasheet, section 13.2).


5 First review of critical charge
=================================

Critical charge on the CI sample was read and probed in a copy of the project
after it was built, and eight defects were shown, each with a case. Each was
fixed at its cause, and each case is now a test or a fault run. The cases are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The least Q_CRIT of a cell skipped ``below_range``, so a cell that
       upsets below 0.1 fC was summarised by its least value, or as "every
       point is a mark". The greatest skipped an opposing ``no_upset``.
     - serious
     - ``below_range`` ranks under every value and is printed as "< 0.1", an
       opposing ``no_upset`` ranks above every value and is printed as
       "> 2000". A reinforcing ``no_upset``, the expected outcome, is passed
       over by the greatest.
     - ``tests/test_tables.py`` (least and greatest with marks, both orders)
       and ``tests/test_cli.py`` (the summary, both orders).
   * - 25
     - A vector lost by the vector enumeration was lost by the playback too,
       because both took their vectors from the same function. With the last
       vector dropped, inv_1 A=1 and nand2_1 A=1 B=1 would vanish from the
       library, and the playback would never look for them.
     - serious
     - The playback enumerates every combination of the input pins itself,
       from the ports of signoff's netlist, checks them against the Liberty
       inputs, and requires a table for each. The size pairs to be played
       back are given on its command line.
     - The ``[[fault]]`` entry ``vector_dropped`` of ``signoff/sample.toml``
       (caught by qcrit_error with a ratio of 10, datasheet, section 8), and
       ``tests/test_fault_patches.py`` (in a patched copy, characterisation
       loses A=1 and the playback keeps it).
   * - 26
     - A second ``axis`` line in a ``CELL.set`` replaced the grid, and
       ``nan``, ``inf`` and negative values were read as charges. With the
       reader of commit ed3361f, run on 2026-12-20 on the inverter case file
       with ``axis vdd V 0.9 1.1 1.15`` appended, a query at 0.9 V, 2 fF and
       25 °C returned 7.16 fC, the value at 0.80 V.
     - serious
     - Every header line may appear once and only before the first table.
       Axis values must be finite, and table values finite and positive.
     - ``tests/test_tables.py`` (garbled cases: axis after a table, axis,
       cell and setting repeated, nan, inf, negative and zero values).
   * - 27
     - The planted fault that doubles the restoring PMOS length of inv_1 also
       doubled it in the load, which was the same subcircuit, so part of the
       catch came from the load.
     - serious
     - The load is written by its own function as the renamed subcircuit
       ``ws_load_inv_1``, and each deck includes it from its own file.
     - ``tests/test_fault_patches.py`` (in a patched copy the target netlist
       changes and the load does not) and the fault run
       ``restoring_length_doubled``, whose build prints the digest of each
       netlist (datasheet, section 8).
   * - 28
     - The error histogram left out every row whose direct value was a
       mark, including disagreements that score 10.
     - serious
     - Only rows in which both sides hold the same mark are left out, and
       the picture's title counts both.
     - ``tests/test_report.py`` (mark disagreements are drawn).
   * - 29
     - The datasheet listed the session-against-process comparison as a test,
       the README described a run of all seven cells that had never been
       made, and this table quoted figures with no run behind them.
     - minor
     - The comparison is described as a bench run by hand and names its run,
       the README says that the run of all seven cells has not been made,
       and the rows of section 1 no longer quote the review's figures.
     - The datasheet, section 7, the README and rows 1 and 4 to 7 above.
   * - 30
     - ``--jobs -1`` raised from the process pool, ``--jobs 0`` meant every
       core, and a playback CSV without a ``cell`` column raised
       ``KeyError``.
     - minor
     - Both are refused with a message.
     - ``tests/test_cli.py`` and ``tests/test_report.py``.
   * - 31
     - The playback took τ_r, τ_f and the load cell from the same constants
       as characterisation, so a wrong setting would have moved the library
       and the direct runs alike and been hidden there. Only the test of
       inv_1 against a second simulation would have caught a wrong τ_f.
     - serious
     - Each ``CELL.set`` states τ_r, τ_f, the load cell and the criterion,
       and the playback refuses a library whose settings differ from its
       own, which it holds apart from characterisation.
     - ``tests/test_playback_compare.py`` (each setting changed in turn is
       refused).


6 Review of the critical-charge library
=======================================

When critical charge was widened to the seven cells, the method changed in
four places: every transient ends at its first VDD/2 crossing, the stop time
is 0.4 ns, the bisection takes 12 steps, and the grid proof refines each
cell's axes. One fresh reviewer with the specification, the architecture and
a list of these changes read the code at commit 9269e0d and made short
ngspice runs of its own there (inv_1, nand2_1 and a21oi_1 at 0.80 V, under
the first setting and the new one). The reviewer found that the stop fires after every ``reset``, that the
latest crossing of any upset run was 115 ps in the weakest case run (a21oi_1,
S_L = 4, 10 fF, 0.80 V), and that 12 steps moved Q_CRIT by at most 0.18%.
The eight findings and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A split at the midpoint of an interval puts the sign-off's points on
       the grid. 0.825, 0.925 and 1.15 V, 1 fF and, after two splits,
       100 °C are midpoints of the library grid, so hot_low at 1 fF would be
       played back on a measured node and pass by construction.
     - serious
     - A failing interval is split into thirds. No locked corner, load or
       sample centre lies on a third or a ninth of a library interval.
     - ``tests/test_gridproof.py`` (two levels of thirds on every interval
       keep every locked value off the grid).
   * - 33
     - A cell left out by the grid proof was only printed. The library's
       sign-off names all seven cells, so its bench would stop on the missing
       ``CELL.set`` and lose the figures of the other six.
     - serious
     - The proof writes the verdict and worst ratio of every cell to
       ``build/proof/grid_proof.csv``. A cell that misses must be taken out
       of ``signoff/library.toml`` and listed on ``signoff/pending`` with that
       ratio, so the bench never meets a missing file.
     - ``tests/test_gridproof.py`` (a cell that misses after two splits is
       reported as missed with its ratio). No cell missed in the full run
       (datasheet, section 4).
   * - 34
     - The first side-by-side run of the levers was made before the stop was
       set after every ``reset``, so the stop never fired in it and saved 3%
       of CPU time. No test would notice a stop that never fires.
     - minor
     - The comparison was run again with the stop in place, and a test
       checks that upset transients end early at their crossing.
     - ``doc/figures/stop_levers.csv`` and ``tests/test_qcrit.py``.
   * - 35
     - ``bench/stop_levers.py`` wrote its deviation and exited 0 whatever it
       was.
     - minor
     - The bench exits 1 when any point of a variant lies beyond a quarter
       of the bound or a mark differs.
     - ``tests/test_stop_levers.py`` (both sides of the limit, the floor, and
       marks in both orders).
   * - 36
     - The proof's cost was in no budget. Its first round adds 18% to the
       library grid's points, and a failing grid-cell centre splits all three
       of its intervals for every size pair of the cell.
     - minor
     - The full run prints the points of the grid, of the splits and of the
       proof, with wall and CPU time, and the datasheet gives them.
     - The datasheet, section 10.
   * - 37
     - After two splits of every C_L and VDD interval, one deck of added
       points would hold 300 points against the limit of 200, and the proof
       would stop without writing any cell.
     - minor
     - The supply list of a deck is cut into runs that fit the limit.
     - ``tests/test_gridproof.py`` (added decks of a twice-split grid).
   * - 38
     - A cell whose error stays between half and the whole bound after two
       splits is left out, although it meets the bound at the points
       checked.
     - minor
     - Kept as planned. The half bound leaves room for the points that the
       proof does not check (grid-cell centres at the other eight size
       pairs), and the datasheet gives this reason.
     - The datasheet, section 4.
   * - 39
     - The datasheet still defined an upset as a crossing at any time of the
       transient, and ``signoff/pending`` still listed the proof, the size
       axes and the library's sign-off as not built.
     - minor
     - Both were corrected.
     - The datasheet, section 1, and ``signoff/pending``.


7 Review of generated width on the sample
=========================================

Generated width was built on the CI sample with a deck design that the
architecture does not spell out: the model's three sources in one template,
a width run that ends once the output has recovered, a stop estimate from a
clamped operating point, Gear steps of 10 ps for long runs, and a ``CELL.set``
format that holds LET_TH and width tables beside critical charge. One fresh
reviewer with the specification, the architecture and the design review of
the architecture read the code at commit 276531c and made ngspice runs of its
own there. The reviewer rebuilt the sample with the earlier and the present
ν nodes, ran dense-ν rows of all seven cells, and played the sample back at
all sixteen corners. It reported charge conserved by construction, the
plateau at Q over the restoring current, no run ended early by its stop or
recovery test, and the characterisation and playback decks in agreement on
the grid. The reviewer's scripts were not kept, so the figures of those runs
are not given here. Rows 42 to 44 were found while the part was built, before the review, and
the review checked their fixes. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The 10 ps Gear step, taken past a 3 ns stop estimate, moves widths of
       library rows with a weak restoring stack past a quarter of the bound.
       sg13g2_a21oi_1, A1=0 A2=1 B1=0, S_T = 1, S_L = 4, 10 fF, 0.80 V,
       -40 °C has a stop estimate of 3.01 ns at ν = 3.325 and gives
       1149.55 ps against 1169.19 ps with 1 ps trapezoidal steps (0.336 of
       the bound). The sample has no such row, so the side-by-side run over
       the sample did not see it.
     - serious for the library, not seen by CI
     - The lever is taken only past a 5 ns stop estimate, and the lever
       bench runs four weak-restore rows of the library (a21oi_1, xnor2_1
       and nand2_1 at S_T = 1, S_L = 4, 10 fF, 0.80 V) at ν = 3 to 9 under
       every setting beside the sample.
     - ``bench/width_levers.py`` (datasheet, section 13.5).
   * - 41
     - The datasheet held the ν nodes to within 0.19 of the bound between
       them, a figure from a few sample rows whose script was not kept.
       Rows of the library, which holds no generated width yet, were not
       checked.
     - minor
     - The datasheet names the 30 rows of ``bench/nu_midpoints.py`` and
       their worst (0.227). The library's nodes are to be proved on every
       size pair and load by the grid proof of generated width.
     - ``bench/nu_midpoints.py``. The grid proof stands on
       ``signoff/pending`` as ``scope:generated_width_grid_proof``.
   * - 42
     - With nodes at 1.3 and 1.5 only, the width bends onto the plateau
       between them at a ν that moves with supply and temperature. At
       commit ed543cf the signoff run of the sample failed
       generated_width_error with 1.0096 at 0.975 V, 75 °C, ν = 1.35.
     - serious
     - Nodes 0.05 to 0.06 apart between 1.1 and 1.5, and 0.1 apart up to 2.
     - The CI row generated_width_error (worst 0.50 since), and
       ``bench/nu_midpoints.py``.
   * - 43
     - signoff writes the locked list of normalised LETs into its header as
       ``.param nu=1.02 1.05 1.15 1.35 3``, which ngspice refuses, so every
       deck of the generated-width bench died on the include and all three
       rows gave no value.
     - serious
     - The locked limits give each normalised LET a key of its own (``nu1``
       to ``nu7``), whose header lines ngspice reads, and the bench includes
       the header unchanged.
     - ``tests/test_playback_generated.py`` (the end-to-end runs with one
       ``.param`` line a key in their header).
   * - 44
     - A width run that was not back after its rerun still measured the
       crossings of a destroyed plot, so the deck failed on a "measure
       limited to tran" line instead of the failed recovery, and the point
       line named a stop time that never ran.
     - minor
     - The run is not measured and its deck fails on the unrecovered line.
     - ``tests/test_generated_checks.py`` and ``tests/test_spice.py``.
   * - 45
     - Three of the playback's normalised LETs lie on or next to nodes
       (1.02 and 1.05 are nodes, and 1.35 lies beside 1.34), so nothing
       played back tests ν between 1.4 and 2.6. No failing case was shown.
     - minor
     - The locked limits add ν = 1.55 and 2.4, both between nodes. Other
       widths between nodes are checked by ``bench/nu_midpoints.py``, and
       are to be checked by the grid proof of generated width.
     - ``scope:generated_width_grid_proof`` on ``signoff/pending``.


8 Second review of generated width
==================================

A review of the generated width at commit 6b4aff8 ran ``.ci/run`` on a clean
clone, drew random off-grid points against an independent deck and read the
generated-width code. Its seven findings are listed in the following table.
The figures of the fixes come from the spec step of ``.ci/run`` on a clean
clone of commit 4cc6fa4 (2026-12-20), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - Widths below ν = 1.1 were held to 10% or 4 ps, twice the
       specification's bound, and the worst stood at 0.900 of it
       (sg13g2_inv_1, A=0, S_T = 2, S_L = 4, 0.825 V, 75 °C, ν = 1.02:
       20.14 ps against 23.74 ps). Against 5% or 2 ps that is 1.80, and
       60 of 1,024 width points of the sample missed it, all at ν = 1.02
       and 1.05 (datasheet, section 13.2). The cause was LET_TH,
       interpolated to within 0.62%, because a LET_TH error δ moves the
       width at ν = 1.02 by about 25 δ.
     - serious
     - The class is withdrawn and the locked generated_width_error holds
       every width to 5% or 2 ps. LET_TH is found on its own grid, with
       every TEMP interval of the width grid cut in thirds, and is
       interpolated by monotone cubics. Its worst error against the
       bench's direct runs fell from 0.309 to 0.069 of its bound, and the
       worst width at ν = 1.02 from 1.80 to 0.485 (inv_1) and from 1.69 to
       0.658 (nand2_1). No band next to threshold is left out.
     - generated_width_error in CI, and ``bench/let_th_grid.py``
       (datasheet, section 13.7).
   * - 47
     - The row ``tool:signoff_header_list`` blamed signoff for a header
       line that the lock itself made. The lock put five normalised LETs
       into one ``at`` value, and signoff writes each key as one
       ``.param`` line, as its help says.
     - minor
     - The lock gives each normalised LET its own key (``nu1`` to ``nu7``,
       with 1.55 and 2.4 added between nodes), the bench includes
       ``$SIGNOFF_HEADER`` unchanged and reads ``SIGNOFF_NU1`` to
       ``SIGNOFF_NU7``, and the row is gone from ``signoff/pending``.
     - ``test_garbled_study_is_refused`` in
       ``tests/test_playback_generated.py`` (a missing, garbled or
       repeated value, and a stray key), and the CI run.
   * - 48
     - The widest pulse up to LET 80 was taken only among tabulated ν nodes
       at or below LET 80, although every row's width rises with LET. A row
       with LET_TH 1.4288 and 400 ps per unit LET gave 22,861 ps at
       LET 57.2 where it holds 32,000 ps at LET 80, and CI printed
       "LET 77.8" for nand2_1.
     - minor
     - Each row is read at LET 80 as well, through the table model's own
       interpolation in ν, and a row that stops short of LET 80 is
       refused. The sample's widest pulses are now 14,728 ps (inv_1) and
       31,634.5 ps (nand2_1), both at LET 80.
     - ``test_widest_pulse_is_read_at_let_80_between_nodes`` and
       ``test_row_short_of_let_80_is_refused`` in ``tests/test_cli.py``.
   * - 49
     - ``characterise --metrics generated`` wrote ``CELL.set`` without its
       critical-charge tables, and ``--metrics qcrit`` without LET_TH and
       widths, so a later ``playback qcrit`` stopped on a file that held
       no critical-charge tables.
     - minor
     - A one-metric rebuild keeps the other metric's tables from the file
       that it replaces, and refuses to write where that file lies on
       another grid or was made with other settings.
     - ``tests/test_one_metric.py``, which rebuilds each metric alone and
       finds the other unchanged byte for byte.
   * - 50
     - The reader accepted a width row cut short, a mark after a width
       (``21.1815 no_set 56.7352``) and a LET_TH of 1125.76, above the
       bisection's bracket, which turned a 6.9 ns pulse into ``no_set``
       without a message.
     - minor
     - Every row's ceiling is recomputed from the LET_TH table by the
       characterisation's rule and that length is required, a mark after
       a width is refused, and so is a numbered LET_TH outside 0.1 to 80.
     - ``test_garbled_generated_text_fails`` in
       ``tests/test_generated_tables.py`` (cases row-cut-short,
       row-past-its-ceiling, mark-after-a-width, threshold-above-bracket
       and threshold-at-bracket-foot).
   * - 51
     - The datasheet (the bend of the width at ν 1.36 and 1.6, a table
       4.7% above a direct run at ν = 1.4) and this document (41.38 ns
       against 41.6 ns, "within 0.04%", 0.296 for library rows that were
       never built, "stayed at 0.73 or below") gave figures from runs
       whose scripts were not kept.
     - minor
     - The figures are removed, and the rows say that the scripts were
       not kept.
     - The datasheet, section 12, and rows 41, 42 and 45 with the text of
       section 7.
   * - 52
     - Both playbacks took the output pin from the Liberty function through
       ``kit.cell_functions``, which characterisation uses too, so a fault
       there that swaps the output with an input would pass the check
       against the netlist's ports.
     - minor
     - The playbacks read pin directions with a short Liberty reader of
       their own, and the output must be the one signal port of
       ``$SIGNOFF_NETLIST`` that reaches a transistor channel, so a swap
       is refused by the netlist too.
     - ``tests/test_playback_pins.py``, and the case
       output-and-input-swapped in ``tests/test_playback_compare.py``.


9 Review of the LET_TH grid
===========================

LET_TH on a grid of its own, finer in TEMP than the width grid, and its
interpolation by monotone cubics change the table model of the
architecture, section 6.1. One fresh reviewer with the specification, the
architecture and its design review read the change at commit 4cc6fa4 and made
ngspice runs of its own on five library tables outside the sample (inv_1 A=0
at S_T = 1, S_L = 4, buf_4 A=0 at 4 × 1 and A=1 at 4 × 4, a21oi_1 and
xnor2_1 at 1 × 4, C_L from 0 to 10 fF), with direct LET_TH and widths at the
library's locked corners and at seeded points. It reported the interpolated
LET_TH within about a third of the 0.2% that ν = 1.02 needs, widths at
ν = 1.02 within a fifth of the bound, the width at fixed ν interpolated
linearly in TEMP within the bound with its worst at the bend onto the
plateau below 0.85 V rather than next to threshold, and no mark in any of
those tables. It checked the argument of the ceiling rule and found every
monotone cubic value between the least and the greatest corner of its cell,
with a window shortened by a mark and on a node too. The reviewer's scripts
were not kept, so no figure of those runs is given, and the library's own
grid proof of generated width will measure them
(``scope:generated_width_grid_proof``). Its two findings are about budgets
and are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - The library's LET_TH rows rise from 24,192 to 56,448 (32 vectors,
       nine size pairs, four loads, seven supplies and seven
       temperatures). At the sample's 0.73 CPU-s a row (246 CPU-s for 336
       rows, datasheet, section 13.7) that is 17,700 to 41,300 CPU-s, or
       37 to 86 minutes of eight cores. With the critical-charge library's
       38,022 CPU-s (79 minutes) the first release exceeds its two-hour
       goal before any width run, and the plan's budget has no LET_TH line.
     - serious, for the library
     - None in this change, because the library's generated width is
       built by the next step, whose budget is measured there. Its first
       lever is a bracket taken from the neighbouring rows: LET_TH
       interpolated from the width grid and bracketed at ±1%, proved by a
       run at each end and halved six times, reaches the present bracket
       ratio in 8 transients instead of 15.
     - ``scope:generated_width_library`` on ``signoff/pending``, and the
       library run's time in the datasheet.
   * - 54
     - CI builds the sample twice, and its LET_TH rows rise from 336 to
       784 (246 to 496 CPU-s in the bench), so CI on two cores grows by
       about 4 minutes, which the datasheet's CI table did not count.
     - minor
     - The CI step times were measured again on two cores: 4,549 s at
       commit 165fcc6, past the plan's 60 minutes. The byte-compare rebuild
       now covers sg13g2_inv_1 alone, as the plan allows, which puts the run
       at about 3,790 s, still past it. With the critical-charge playback
       ending its runs at the first crossing, the two-core run at commit
       7bda2d3 took 2,983 s (datasheet, section 11).
     - ``.ci/run``'s step times (datasheet, section 11). The goal row
       ``goal:ci_two_cores_hour`` left ``signoff/pending`` with that run.


10 Review of the generated-width library
========================================

The grid proof of LET_TH and generated width, the five size pairs of the
library's generated width and its sign-off in ``signoff/library.toml``
change the architecture, sections 6.1 and 11. One fresh reviewer with the
specification and the architecture read the change at commit 90bffb2, ran
short Python checks on the code and one ngspice run of about 5 s for
row 56, and reported nine findings. They are listed in the following table,
with the state of each at the end of the step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - Five size pairs do not fit the budget either. LET_TH and width of
       one size pair of the seven cells take about 24,000 CPU-s, as the
       change estimated them, and the critical-charge library of nine pairs took
       38,022 CPU-s, so the first release needs far more than the
       57,600 CPU-s of two hours on eight cores, before its grid proofs.
     - serious, for the library
     - The five pairs are kept, because the talk's width model needs them,
       and are characterised first. The 1 × 1 tables measured 22,740 CPU-s
       and their grid proof 19,973 CPU-s (datasheet, section 14.1), which
       put the first release at about 212,000 CPU-s at this step. With the
       2 × 1 tables and the served pairs' own line checks of section 11 the
       estimate became about 224,000 CPU-s (datasheet, section 14.1). The
       miss stands on ``signoff/pending`` as ``goal:library_two_hours``.
     - ``bench/library_budget.py``, which sums the cost that the cache
       keeps for every deck, and the datasheet, section 14.1.
   * - 56
     - The four pairs left out can be served exactly from the five held.
       The size factor scales every device of the target and of the load,
       and the strike is linear in the deposited charge, so scaling S_T,
       S_L, C_L and LET together by k leaves the node's waveform unchanged.
       The reviewer showed it with an ngspice run whose script was not
       kept, so its figures are not given here. The kept runs of the same
       comparison are ``bench/served_direct.py`` (datasheet, section 14.1)
       and the ngspice tests of ``tests/test_size_scaling.py``. The
       five pairs of the width model are exactly the five ratios S_L / S_T,
       and C_L / k stays within 0 to 5 fF. The same holds for critical
       charge, which would then need five pairs instead of nine.
     - moderate
     - Not built in this step. The scaling is the largest lever on the
       budget (critical charge at five pairs saves about 17,000 CPU-s), and
       is taken with a test of two points by ngspice and playback at all
       nine pairs, so that direct runs at the real pair test it. Until then
       a query for a pair outside the five is refused.
     - ``scope:generated_width_library`` on ``signoff/pending``.
   * - 57
     - ``wavestrike characterise`` stopped with an error in two cases. A
       cell whose critical-charge grid the proof refined still had its
       generated width measured on the plan's grid, so the tables could not
       be built. A run of the generated metric alone whose width proof
       missed left the cell without a library and raised a KeyError.
     - moderate
     - Generated width is not measured for a cell whose critical-charge
       grid was refined, and the run says so. A cell that keeps no metric
       is left out with a message.
     - ``tests/test_cli.py`` (a cell whose width proof misses in a run of
       the generated metric alone).
   * - 58
     - The library's sign-off could pass with planned pairs missing. The
       size pairs of the generated bench were a ``[vars]`` entry, so a run
       with fewer pairs than the plan played back only those and passed.
     - moderate
     - The bench names every pair of the plan, so a library that lacks
       one fails its sign-off. It named the five measured pairs at this
       step, and names all nine since the served pairs of section 11
       (row 74).
     - ``signoff/library.toml``.
   * - 59
     - The proof checked only the lines through the nominal point, whose
       supply is the top of the range, and only the 1 × 1 tables have
       centre checks. For the other pairs the C_L and TEMP interpolation
       between 0.80 and 1.00 V was never checked, although LET_TH bends
       with temperature there.
     - moderate
     - Lines also run through the four VDD and TEMP corners, as the
       architecture, section 6.1, asks, each point once.
     - ``tests/test_proof_generated.py`` (a width that bends in TEMP only
       at 0.80 V is caught on the corner line at every pair, and not on
       the nominal lines).
   * - 60
     - The ν line at the nominal point reaches only low ν, because LET_TH
       is highest at 1.20 V. On the sample's tables the intervals from 112
       to 160 were never checked, although queries reach ν 144. A last
       interval whose midpoint lies above LET 80 is skipped, although part
       of it can be queried.
     - moderate
     - A ν line runs at each base point, so the corners at 0.80 V carry
       the highest ν. The midpoint of the reachable part of a last interval
       is not checked yet.
     - ``tests/test_proof_generated.py`` (ν lines at every base point).
   * - 61
     - A split reruns far more than it adds. Width decks are packed in row
       order, so a ν split reruns every width point of the cell at all
       five pairs, and a VDD or C_L split reruns most decks.
     - moderate, cost
     - Not built in this step. A deck a row, or the added LETs in decks of
       their own merged into the rows, would keep the text of every
       unchanged deck.
     - ``scope:generated_width_grid_proof`` on ``signoff/pending``.
   * - 62
     - A cell whose only miss after two splits lies next to threshold
       loses all of its LET_TH and width, where the architecture, section
       7, leaves out only the band up to ν 1.1.
     - moderate
     - Not built in this step. The proof reports such a cell by name with
       its worst check.
     - ``scope:generated_width_grid_proof`` on ``signoff/pending``.
   * - 63
     - Smaller points. A query next to a ``no_set`` corner reads
       ``mark_boundary`` on any grid, so splits cannot cure it. Intervals
       first checked after a split get one split and not two. Critical
       charge added by a width split is not proved again. The ν interval
       from 1 to 1.02 is never checked.
     - minor
     - Not changed in this step. No measured table of the sample holds a
       ``no_set`` LET_TH.
     - The library run's proof, datasheet, section 14.2.


11 Review of the served size pairs
==================================

Serving 2 × 2, 4 × 4, 2 × 4 and 4 × 2 from the five measured pairs by
scaling (row 56) changes the architecture, sections 2, 6.1, 7 and 11: both
metrics are measured at five pairs, and four are served. One fresh reviewer
with the specification, the architecture and a one-page proposal (scaling
in the query code, no change to the file format, the proof on the measured
pairs only) read the code at commit 07ca5ee and ran one ngspice check of
buf_4 (A=0, p-drain, 0.90 V, 25 °C) at 1 × 1 with 2.5 fF against 4 × 4
with 10 fF and four times the charge or LET. vmax and the widths agreed to
six digits (86.7408 ps for the double exponential at 60 fC, 29.6354 and
249.631 ps for the bias-dependent model at LET 4.2 and 12). The reviewer
reported eleven findings, listed in the following table with the state of
each at the end of the step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 64
     - The readers of the playback see only stored tables, so every
       served point would read ``missing``.
     - serious
     - ``SetLibrary.table``, ``threshold_table`` and ``width_table``
       return the held table that serves a pair (its state and drain are
       the served pair's), and both ``missing_tables`` ask the library.
       Each ``CELL.set`` names its served pairs on ``serve`` lines (format
       ``wavestrike-set 5``), written only for a cell whose proof ran the
       served checks, so the file states what it serves and a pair it does
       not name is refused.
     - ``tests/test_size_scaling.py``.
   * - 65
     - The 0.1 fC floor of the bounds does not scale, so a proof of the
       held pair does not bound the served one (a21oi_1 holds 4.51 fC at
       1 × 1, which is 18.04 fC at 4 × 4).
     - moderate
     - The served pairs get grid-proof checks of their own, run at the
       real multiplier and scored with the served value's own bound, in
       place of a reduced floor on the held pair.
     - ``tests/test_served_proof.py``.
   * - 66
     - Marks and range checks must act on the served pair. A node past
       2000 fC or LET 80 after scaling is a mark in a direct table, and
       4 × 4 must not answer C_L up to 40 fF.
     - moderate
     - Values are scaled node by node before interpolation, a node past
       the bracket top reads ``no_upset`` or ``no_set``, and a held
       ``below_range`` is refused when a served query reads it. A served
       C_L is refused outside k times the held grid and above 10 fF.
     - ``tests/test_size_scaling.py``.
   * - 67
     - Nothing in CI would catch a wrong scaling, because the sample
       measures inv_1 at 2 × 4 directly and the library sign-off has never
       been run.
     - moderate
     - A test measures inv_1 at 1 × 1 (1 and 2.5 fF), builds the tables and
       queries 2 × 2 at 2 and 5 fF and 4 × 4 at 4 and 10 fF against direct
       runs at the real multiplier, for Q_CRIT, LET_TH and width at both
       drains. The sample is not changed, because its C_L grid of 2 and
       5 fF cannot serve its locked 3.3 fF point.
     - ``tests/test_size_scaling.py`` (the ngspice tests).
   * - 68
     - The test of two points checks the physics, not the code.
     - moderate
     - Taken with row 67. The table tests use corners that all differ, go
       off the grid and into the last interval (8 to 10 fF at k = 4),
       compare with a second library built on the scaled grid, and cover
       just past 2000 fC and LET 80, a garbled ``serve`` line, a base
       pair without tables and a pair served for one metric only.
     - ``tests/test_size_scaling.py``.
   * - 69
     - The proof never checks a served pair at its own loads. Every
       4 × 4 query from 0 to 8 fF falls in the held interval from 0 to
       2 fF, whose VDD and TEMP interpolation near 0 fF is never checked.
     - moderate
     - The lines of each served pair run through its own nominal point
       (2 fF) and VDD and TEMP corners, on a C_L grid of k times the held
       nodes, the top of 10 fF and the nominal load. A miss splits the
       held interval that holds C_L / k.
     - ``tests/test_served_proof.py``.
   * - 70
     - The documents need the rule in plain words, and the rule must work
       pair by pair, never mapping a query to a neighbour.
     - moderate
     - The datasheet, sections 3, 14.1, 14.2, 14.4 and 15, and the README
       state it. A held pair that lacks a vector is refused and never
       falls back to a smaller pair. The architecture is not a project
       file, so its sections stand on the list.
     - ``tests/test_size_scaling.py`` (a held 2 × 2 wins over 1 × 1), and
       ``scope:architecture_served_pairs`` on ``signoff/pending``.
   * - 71
     - Rankings, trends and the coming fits read tables pair by pair.
     - moderate
     - The rankings stay at 1 × 1 and the talk trends read the held
       tables. Whether served pairs enter the additive fits is left to
       that step.
     - ``scope:additive_models`` on ``signoff/pending``.
   * - 72
     - The scaling is not exact in ngspice, because abstol, vntol, gmin
       and the clamp resistors do not scale, and a direct bisection stops
       on other points.
     - minor
     - The documents say the served value equals the direct one within
       the bisection's bracket and the transient's reltol, and the tests
       take their tolerance from those.
     - ``tests/test_size_scaling.py``.
   * - 73
     - The mark paths never occur in the present data (at 1 × 1 Q_CRIT
       peaks at 98.8 fC and LET_TH at 9.78, with no ``below_range``).
     - minor
     - Reached by the table tests alone.
     - ``tests/test_size_scaling.py``.
   * - 74
     - Five pairs of critical charge save about 16,900 CPU-s, which leaves
       the first release far above its goal, and the playback of nine
       pairs of generated width costs about 1.8 times a five-pair bench
       that has never been run.
     - minor
     - ``goal:library_two_hours`` stays on the list. The bench names all
       nine pairs, and its time is measured on the first whole run.
     - ``scope:library_signoff`` on ``signoff/pending``.


12 Third review of the library code
===================================

A review of main at commit 471a500 read the change since commit 6b4aff8
(the second review's repairs, the served pairs and the generated-width
library so far) and ran each suspect as a small case on a copy. The serving
of 2 × 2, 4 × 4, 2 × 4 and 4 × 2 held: values are scaled node by node, marks
and ranges act on the served pair, and the absolute parts of the bounds are
carried at the real multiplier. Its seven findings are listed in the
following table with the state of each at the end of the repairs. None of
the repairs changes the text of a deck.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 75
     - ``wavestrike characterise --metrics qcrit`` on a library whose
       critical-charge proof missed for a cell deleted ``CELL.set``, and
       with it the proved LET_TH and width kept from the earlier file.
     - serious
     - A metric whose proof misses is left out of the file and the other
       metric is kept with its ``serve`` lines. A cell left with no metric
       loses its earlier file, which would otherwise hold tables that the
       run did not prove.
     - ``tests/test_one_metric.py`` (a miss of each metric in turn keeps
       the other byte for byte, and a cell whose only metric misses loses
       its file).
   * - 76
     - ``pyproject.toml`` listed ``wavestrike`` and ``wavestrike.measure``
       only, so an installed wheel stopped on ``ModuleNotFoundError`` for
       ``wavestrike.proof``. The editable install of the set-up hid it.
     - moderate
     - setuptools finds every ``wavestrike`` package. The deck templates
       and the STA script lie beside the package and are not in the wheel,
       so an installed wheel prints its help but cannot characterise, and
       the clone stays the way to run the study.
     - ``tests/test_package.py`` (a wheel built from a copy of the sources
       holds every package of the tree, and ``wavestrike --help`` runs from
       a fresh venv).
   * - 77
     - The reader accepted ``serve qcrit 4x8 1x2`` and then answered a
       query at S_L = 8, outside the study's sizes.
     - moderate
     - A held or served pair off the S_T and S_L grids (1, 2 and 4) is
       refused when the file is read.
     - ``tests/test_size_scaling.py`` (garbled ``serve`` lines and a table
       line at 1 × 8).
   * - 78
     - The width proof skipped a point whose direct LET_TH was a mark, so
       a library number there against a direct ``no_set`` gave no check.
     - moderate
     - Such a point is a width check of the library's LET_TH against the
       direct mark, 10 when they differ, and a miss splits the LET_TH
       intervals around it.
     - ``tests/test_proof_generated.py`` (a stubbed direct run in both
       directions, and a point where both sides read ``no_set``).
   * - 79
     - CI refused a pending row that named ``qcrit_error``,
       ``generated_width_error`` or ``propagated_width_error``, but not
       one that named ``let_threshold_error``, ``pass_threshold_error`` or
       ``output_edge_error``.
     - moderate
     - ``.ci/pending_check.py`` reads the name of every ``[[spec]]`` row
       of the project's ``signoff/*.limits.toml`` files, so a locked row
       added later is covered without an edit. A list or limits file that
       is missing or cannot be read fails the check.
     - ``tests/test_pending_check.py`` (one row for each name fails, the
       present list passes, missing and garbled inputs fail).
   * - 80
     - Smaller points. The least Q_CRIT over the chip's supply range was
       tested in one order only. ``--sizes 2x2 4x4`` named its held pairs
       in one run-on list. The plan now records serving by scaling, while
       ``scope:architecture_served_pairs`` still waited for it.
     - minor
     - The ranking is tested in both orders with unequal values, each
       served pair is named with the pair to give instead, and the row
       left the list.
     - ``tests/test_findings.py`` and ``tests/test_cli.py``.
   * - 81
     - Figures without a command. The served-against-direct table of the
       datasheet, section 14.1, came from a script outside the repository.
       The pending list gave the CPU time of 1 × 2 and 1 × 4 with no run.
       Section 13.7 said that the thirds in temperature bring every rule
       to about 0.14%, where its CSV has 0.317% for the multilinear rule.
       Rows 55, 56 and 58 of section 10 disagreed with later figures or
       cited a script that was not kept, and section 14.4 did not say how
       ``build/lib/`` came to hold both metrics across a format change.
     - minor
     - ``bench/served_direct.py`` makes the served-against-direct table,
       and ``bench/library_budget.py`` and ``bench/let_th_grid.py`` write
       the commit into their CSV headers. The datasheet names each run,
       the pending row keeps its reason only, and the rows and sentences
       were corrected.
     - The datasheet, sections 13.7, 14.1 and 14.4.


13 Propagated-width plan on the sample
======================================

The review of the propagated-width plan (the plan's review, section 6) made
five serious findings before anything was built, and the plan was changed
for each. Propagated width is now built on the CI sample, on request, and
played back outside CI (datasheet, section 15). The following table names
for each finding the test or run that covers it at commit 687b618, and what
is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 82
     - Output edge times did not exist for partial swings (inv_1 at
       1.20 V, 4.5 fF and 70 ps falls only to 0.56 V at 1.03 times its
       threshold width).
     - serious
     - The output's swing is recorded at every node. A full swing (90 %
       of VDD or more) is handed on as the mean of its two 10 % to 90 %
       times, a partial one as the edge of the input-model pulse with the
       same T_OUT and peak, 0.4 · T_OUT / (swing - 0.5). The t_edge axis
       runs to 1,000 ps.
     - ``tests/test_propagated_tables.py`` and
       ``tests/test_playback_propagated.py`` (the partial-swing edge by
       hand), ``tests/test_propagated_ngspice.py`` (both edges of an
       ideal inverting element within 1 ps), and the equivalent edge at
       the locked points in the run of ``signoff/propagated_sample.toml``
       (datasheet, section 15.4), where the edge still misses.
   * - 83
     - Near-threshold points could not pass with T_TH held to its own
       bound, and linear interpolation in t_edge was 5 % off.
     - serious
     - T_TH is interpolated as the input's area beyond VDD/2, by cubics
       along VDD and TEMP, and each corner row is read where its input's
       area stands to its threshold area as the query's does. The rule was
       chosen against the linear and sqrt(t_edge) rules at seeded points
       off the locked ones, after the locked points had been seen in
       development. The band next to threshold is not left out yet, and
       the second polarity fault waits for the locked rows in
       ``signoff/sample.toml``.
     - ``bench/propagated_rules.py`` (``doc/figures/propagated_rules.csv``)
       and the widths at μ = 1.03 and 1.08 in the run of
       ``signoff/propagated_sample.toml`` (datasheet, sections 15.3 and
       15.4). Open on ``signoff/pending`` as ``scope:propagated_width``.
   * - 84
     - The propagation library missed two hours on eight cores by
       construction.
     - serious
     - S_T is folded into the load, because an ideal source and a
       multiplier on every device make the row at S_T and C_OUT the row at
       1 and C_OUT / S_T, and T_OUT - T_IN is held as a constant tail from
       the first node at which input and output reach their rails. The
       library's propagation is not built yet, so its time is not
       measured.
     - ``tests/test_propagated_ngspice.py`` (inv_1 at m = 1, 2 and 4 with
       4.5, 9 and 18 fF gives the same T_TH and T_OUT), and the sample's
       CPU time (datasheet, section 15.2).
   * - 85
     - T_IN stopped at 500 ps, below T_TH at the chip's own corner.
     - serious
     - The T_TH bracket and T_IN run to 5 ns, and a row's tail covers any
       longer pulse up to 5 ns. A row that filters 5 ns is ``filtered``.
     - ``tests/test_propagated_tables.py`` (the tail, 5,000 ps served,
       5,000.1 ps refused) and T_IN 1,300 ps in the run of
       ``signoff/propagated_sample.toml`` (datasheet, section 15.4).
   * - 86
     - The additive propagation model's error would be set by node
       placement.
     - serious
     - The additive models are not built (their own issue). The table
       model takes T_TH as its filter, and a pass or filtered
       disagreement scores 10 in the bench.
     - ``tests/test_playback_propagated.py`` (a filtered library value
       against a direct width and the reverse score 10). The additive
       model stays on ``signoff/pending``.
   * - 87
     - Minor findings. The sample's propagation was estimated at about
       1,650 CPU-s. A band left out must still be measured. The ideal
       inverting element needs unequal edges. mux2_1 chains filter 200 ps
       at 0.80 V and -40 °C. No cell passes a pulse at T_IN = 0.
     - minor
     - The sample's propagation was measured (datasheet, section 15.2).
       The bench simulates and prints a point that the library leaves out
       as a band. The ideal element has a 32 ps fall and a 56 ps rise with
       12 and 4 ps delays. A row whose bisection passes at the bottom of
       its bracket (1 ps) is refused. Chains are not built.
     - ``tests/test_playback_propagated.py`` (band points printed and
       written with ``scored=band``), ``tests/test_propagated_ngspice.py``,
       and ``tests/test_propagated_tables.py`` (a pass at the bracket's
       bottom refused).


14 Review of propagated width on the sample
===========================================

One fresh reviewer read the requirements, the plan (sections 4.3, 6.1 and 7)
and its review (section 6), and the change from 96a0cc3 to ffe883d with
datasheet section 15 and section 13 above. The reviewer read the CSV files of
the run of ``signoff/propagated_sample.toml`` in ``build/signoff/`` and
queried ``build/sample/`` (``area_cubic``) through ``wavestrike.tables``.
Direct runs used the rendered deck of that run for sg13g2_inv_1 pin A with a
positive input, in a build folder outside the repository, at cold_high
(1.15 V, -10 °C, 4.5 fF, 70 ps) at T_IN from 64 to 170 ps, and at one grid
row (6 fF, 0.95 V, 125 °C, 120 ps) at T_IN from 160.66 to 1,000 ps. The
deck reproduces the run's log at T_IN 79.97 ps (swing 0.8888, edge 79.96 ps)
and the row's last node (swing 0.980, edge 78.92 ps). Characterisation,
``signoff run``, the benches in ``bench/``, the tests, nand2_1 and any
two-stage chain were not run. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 88
     - The partial-swing edge misses above μ = 1.1, far from the 90 %
       swing. At cold_high the direct swing is 0.672, 0.715, 0.759 and
       0.804 at μ = 1.14, 1.17, 1.20 and 1.24 (T_IN 70 to 76 ps), the
       library reads 0.023 high, and the edge scores 1.92, 1.68, 1.47
       and 1.23. The cubic T_TH is 60.50 ps against 61.51 direct (0.33
       of its bound), while the rows' own weights in sqrt(t_edge) imply
       61.47 ps. The rows are read at the share of the cubic T_TH, so 1.8
       % too wide, and T_OUT is rescaled by T_IN over the weighted row
       inputs (0.982) but the swing is not. A probe that reads the swing
       at the rescaled row inputs gives swings within 0.01 and edge ratios
       of 0.77 to 0.85 at the same points.
     - serious
     - Read the rows and the filter with one threshold, so that the rows'
       weights and the T_TH rule agree, or rescale the row inputs instead
       of T_OUT. Bound T_TH for the edge by the edge's slope (about 0.5 %
       at μ = 1.14, where a swing error of 0.009 costs 5 % of edge).
     - open (the 16 partial edges at μ = 1.15 on ``signoff/pending``
       are the seeded view of it)
   * - 89
     - The equivalent edge is discontinuous in the direct run itself, not
       only in the library. At cold_high T_IN 79.97 ps swings 0.889 with
       an edge of 79.96 ps, and T_IN 81 ps swings 0.909 with 53.68 ps, a
       factor of 1.49 for 1.3 % of T_IN (the datasheet's "about a third"
       holds for nand2_1 only). The 10 % to 90 % edge is also steep just
       above 90 % (53.7, 49.5 and 47.0 ps at swings 0.909, 0.927 and
       0.944), and the library missed there on the full-swing side too
       (2.85 and 1.68). A second band at 90 % is not sound. The library's
       swing reads 0.013 high there, so a band in its own swing needs
       about ±0.05, which at cold_high covers T_IN 77 to 83 ps (μ = 1.26
       to 1.35) and holds the locked μ = 1.3, which the plan scores above
       1.1. Every row crosses 90 %, so the band would be a hole in every
       arc that a chain must cross.
     - serious
     - Define one continuous equivalent edge instead of a band, for
       example the input-model pulse with the same T_OUT and the same area
       beyond VDD/2, the quantity that the T_TH rule already reads (56.95,
       54.56 and 52.19 ps at T_IN 79.97, 81 and 82 ps). Measure on a
       two-stage chain that the next stage answers it like the real pulse
       before it is adopted.
     - open
   * - 90
     - The tail starts before the output has settled. inv_1 pin A,
       positive, at 6 fF, 0.95 V, 125 °C and 120 ps ends at μ = 1.45 with
       swing 0.980, edge 78.92 ps and T_OUT - T_IN of -0.31 ps. Direct
       runs at T_IN 200, 300 and 1,000 ps give swings of 1.022 to 1.024,
       edges of 74.5 to 74.6 ps and T_OUT - T_IN of 1.9 to 2.0 ps, so the
       tail's edge scores 1.16 to 1.18 on a grid row. Of the
       sample's 504 tail rows, 147 end below swing 1.00 and 70 below 0.99.
       The locked T_IN of 170, 420 and 1,300 ps did not show it.
     - serious
     - Start the tail at the first node past 98 % whose swing and edge
       differ from the next node's by less than 1 %, running one node more
       where needed.
     - open
   * - 91
     - Datasheet section 15.4 and the row ``scope:propagated_width`` say
       that T_OUT and T_TH hold above μ = 1.1 and that the misses there
       are equivalent edges within 0.03 of 90 %. That holds at the locked
       points only. Between them the edge misses at swings of 0.67 to 0.80
       (row 88) and on the tail (row 90).
     - moderate
     - State in section 15.4 and on ``signoff/pending`` the misses off the
       locked points with their measured ratios, and that the sign-off of
       the locked points alone does not bound the edge.
     - open
   * - 92
     - ``.ci/pending_check.py`` fails CI on a row named after a spec row,
       but ``scope:propagated_width`` carries a measured miss of
       ``output_edge_error`` (8.30) in its reason under a scope key, so CI
       stays green while a built accuracy figure is unmet. The metric is
       outside the first release and off by default, which makes this a
       wording hazard, not a missed gate today.
     - moderate
     - Keep measured misses on rows keyed by their spec row once the
       metric is part of a release, and let the check refuse a scope row
       whose reason names a locked spec row.
     - open
   * - 93
     - ``bench/propagated_rules.py`` leaves out of its edge figure the
       points whose direct swing lies within 0.03 of 90 %, so the rule
       was chosen on edges that exclude the region where it fails, after
       the locked points had been seen (datasheet section 15.3 says so).
     - minor
     - Report the edge figure with and without those points, and choose
       the next rule at fresh seeds with the edge definition of row 89.
     - open

The findings were taken up as follows. Row 90 was repaired at commit
2f10a8a: a row now ends at its first node whose swing and edge moved by 1 %
or less from the node before, and the reader refuses a tail that had not
settled. The fix proposed in row 88 was tried with ``bench/propagated_rules.py``
on the working tree of commit b72d4b2, where it raised the edge misses at the
seeded points from 18 to 124, so it was not taken and the row stays open.
Rows 89 and 92 stay open; row 89 would change the edge definition that
``propagated.limits.toml`` locks. For row 91 the datasheet, section 15.4, and
the pending row now name the misses off the locked points as well. Row 93 is
stated in the datasheet, section 15.3.



15 Review of the full-swing point T_90
======================================

One fresh reviewer read the requirements, the plan (sections 2, 4.3, 6.1 and
7) and its review (section 6), datasheet section 15, sections 13 and 14
above, ``signoff/propagated.limits.toml``, ``signoff/pending``, the
uncommitted change (``git diff`` and ``decks/propagated_measure.ctl``),
``build/sample/`` as the change wrote it, and the warm_mid CSV of the
sign-off run in ``build/signoff/``. Every run used the characterisation deck
through ``wavestrike``, read-only, in a build folder outside the repository, one ngspice thread a
run and at most four runs at once, driven by the reviewer's own scripts,
which were not kept. The 96 rows of
``bench/propagated_rules.py`` at seed 20261222 were scored again from a copy
of its cache (all 96 decks were cached), the same 16 draws were run at
μ = 1.10 and 1.12, and 16 draws at seed 7 were run at the bench's μ nodes.
Single rows were run at warm_mid (inv_1 pin A, positive) with nodes from
μ 1.295 to 1.5 and largest steps of 1, 0.5 and 0.25 ps (its T_TH of
80.9439 ps matches the sign-off CSV), at one nand2_1 row of the bench with
nodes from μ 1.25 to 1.6, over t_edge from 10 to 1,000 ps for inv_1 pin A,
nand2_1 pin A (B = 1) and mux2_1 pin A0 (A1 = 0, S = 0), positive, at 3 fF
with 1.20 V and 25 °C and with 0.80 V and -40 °C, at 24 fF, 0.80 V, -40 °C and
1,000 ps for a21oi_1 pin A1 and mux2_1 pin A0, and at 0.25 fF for inv_1 and
nand2_1. Garbled copies of ``build/sample/sg13g2_inv_1.set`` were read with
``tables.read_library``. Three points held and are not listed below. A query
at S_T = 2 and 4 with 9 and 18 fF gives the same T_TH, T_90 and widths as
S_T = 1 with 4.5 fF. The least T_90 / T_TH over 1,400 queries of the sample's
inv_1 tables is 1.217, and of any row run here 1.045, so the refusal of a
T_90 at or below T_TH was not reached. The slowest rows run swing fully by
1.72 ns. ``signoff run``, the bench script itself, characterisation, a
library build, the tests (which were being changed at the time) and any
chain were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 94
     - The remaining sign-off miss is a library error, not a straddle of
       measurement precision. At warm_mid (inv_1 pin A, positive, 4.5 fF,
       70 ps) the direct T_90, bisected between nodes at μ 1.300 and
       1.301, is 105.281 to 105.282 ps, and 105.285 and 105.284 ps with
       largest steps of 0.5 and 0.25 ps. The locked T_IN of 105.227 ps
       swings 0.89929 (0.89926 and 0.89927 at the finer steps) and stays
       below T_90 at 1.3 times either end of the direct T_TH bracket. The
       library's T_90 of 105.218 ps is 0.061 % low, and the edge scores
       5.18. At the bench's 96 rows the interpolated T_90 is off by -0.36
       to +0.66 % (70 rows beyond 0.05 %), and by -0.57 to +0.52 % at
       seed 7, so any point within about half a percent of T_90 can land
       on the other rule. The bench's T_90 figure (0.13 of 5 % or 2 ps)
       does not bound this.
     - serious
     - List the miss on ``signoff/pending`` by arc and corner with its
       ratio, because a point's miss is not waived, and report the T_90
       error in percent beside the share of points that lie within that
       distance of T_90. A continuous edge (row 89) removes the straddle
       but changes the locked definition, so it is the user's to decide.
     - ``signoff/pending``, row ``scope:propagated_width_edges``, and datasheet section 15.4; open
   * - 95
     - Full-swing edges just above T_90 miss, away from any straddle. At
       seed 20261222, 7 of the 11 edge misses away from 90 % are full
       swings 0.035 to 0.103 in μ above the direct T_90 (ratios 1.02 to
       1.84, worst nand2_1 pin B, A = 1, negative, at 3.69 fF, 0.8702 V,
       -20.58 °C and 118.69 ps, μ 1.3, 127.39 ps against 116.68 ps). At
       seed 7, 5 of the 6 misses within 0.03 of 90 % and 2 misses away
       from it are of this kind, with both sides full (ratios 1.02 to
       1.85). Run finely, that nand2_1 row falls from 151.6 ps at T_90
       (180.599 ps) to 116.7 ps at μ 1.30 and 106.9 ps at μ 1.35. The
       square root through T_90 and μ 1.35 reads 4.0 and 4.9 % high at
       μ 1.29 and 1.30 on the row itself (1.5 % on the warm_mid row),
       because the edge settles well before the next node. The weighting
       of the corner rows adds the rest.
     - serious
     - Measure the edge at one or two points just above T_90 in each row
       (for example 1.02 and 1.05 times T_90, one transient each) and
       choose the form between T_90 and the next node by measurement.
       Report the bench's edges near 90 % as straddles and as full swings
       apart, because most of them are not straddles.
     - the knee point of commit e5d2daa and ``tests/test_propagated_full.py`` (the edge shape by hand in both arrangements); open for the misses that remain
   * - 96
     - The level 0.6 holds only in the t_edge interval that it was fitted
       in. Along t_edge alone (3 fF, on the VDD and TEMP nodes), T_90
       interpolated from the library grid's t_edge nodes misses the direct T_90
       at 250 and 700 ps, 1.20 V and 25 °C by +2.18 and +5.42 % (inv_1
       pin A), +2.16 and +3.26 % (nand2_1 pin A) and +3.30 and +5.60 %
       (mux2_1 pin A0), where the level 0.5 gives -0.82 to +0.61 %. At
       0.80 V and -40 °C the level 0.6 stays within 1.14 %. Between 10 and
       40 ps the level has no effect, because those nodes all reach the
       rail. On the inv_1 row at 700 ps the gap from the direct T_90
       (232.6 ps) to the interpolated one (245.2 ps) holds the node
       μ 1.6, a full swing with a 164.0 ps edge and T_OUT 227.8 ps, where
       any partial reading gives at least T_OUT (a ratio above 7). The
       sample holds only 40 and 120 ps, so neither its bench nor its
       sign-off can show this.
     - serious
     - Choose the level, or the form, over every t_edge interval of the
       library grid at fresh conditions, and prove T_90 with the grid's
       midpoint checks at a bound that the edge's step at 90 % sets.
     - open, on ``scope:propagated_width``
   * - 97
     - Between the band's edge and the bench's first node nothing is
       measured, and the partial-swing edge misses there. The bench's 16
       draws at seed 20261222, run at μ 1.10 and 1.12 of the direct T_TH,
       give 170 scored points (22 fall inside the band by the library's
       own μ). T_OUT holds (worst 0.97), and 19 partial-swing edges miss
       (10 at μ 1.10 and 9 at 1.12, worst 1.75, inv_1 pin A, positive, at
       5.197 fF, 1.0233 V, 44.37 °C and 74.02 ps, 169.97 ps against
       186.23 ps with swings of 0.6439 and 0.6293). The cubic T_TH reads
       low in 74 of the bench's 96 rows (mean -0.27 %), which reads the
       swing high next to threshold. At seed 7, 7 partial-swing edges at
       μ 1.15 miss as well (worst 1.38).
     - serious
     - Add μ 1.10 and 1.12 to the bench and state the misses up to 1.15 on
       ``signoff/pending`` with their ratios (row 88). The band must not
       grow past 1.1, so the swing next to threshold has to improve, for
       example with a T_TH bound taken from the edge's slope.
     - μ = 1.12 in ``bench/propagated_rules.py`` at commit e5d2daa (9 misses at seed 20261222); open, on ``scope:propagated_width_edges``
   * - 98
     - No figure of the change is held out. The t_edge decomposition that
       led to it was made at cold_high, at the locked C_OUT and t_edge.
       The bench at seed 20261222 scores area_aligned beside
       area_aligned_half, so it cannot also be the held-out figure for
       the choice between them, and its μ nodes now bracket the locked
       1.3. The locked points were run with the change. At seed 7, which
       none of these used (same μ nodes, 576 edges), area_aligned gives
       15 edge misses (worst 7.82, a straddle of nand2_1 pin A, positive,
       at 1.0298 V, with T_IN 0.29 % above the direct T_90 and 0.09 %
       below the library's), area_aligned_half 22 and area_cubic 39, with
       T_OUT within 0.90 of its bound for all three.
     - moderate
     - State in datasheet section 15.3 which points chose the rule and the
       level and which points scored them, and report a seed that no
       choice has seen, such as the one above.
     - datasheet section 15.3 and ``doc/figures/propagated_rules_seed7.csv``
   * - 99
     - mux2_1 reaches its full swing inside the band. Pin A0 (A1 = 0,
       S = 0), positive, at 3 fF has T_90 at μ 1.045 to 1.105 from 70 ps
       up at 1.20 V and 25 °C and from 120 ps up at 0.80 V and -40 °C,
       and at 24 fF, 0.80 V, -40 °C and 1,000 ps at μ 1.062 and 1.074 for
       the two polarities. On that last row the full-swing edge falls from
       664 ps at T_90 to 473 ps at μ 1.10 and 444 ps at 1.15, and T_OUT
       rises 3.9 ps per ps of T_IN from μ 1.06 to 1.10, so the first
       scored points lie on the steepest part of both curves. The sample's
       cells (T_90 at μ 1.21 to 1.74) cannot show it.
     - moderate
     - Before the library's band is set, play back mux2_1, and every cell
       found to swing fully below μ 1.2, at μ 1.10 to 1.20 and just above
       its T_90.
     - open, on ``scope:propagated_width``
   * - 100
     - The documents and the pending list still describe area_cubic.
       Datasheet section 15.1 names area_cubic as the file's rule and
       mentions no ``full`` line, section 15.3 has no row for
       area_aligned, ``scope:propagated_width`` quotes 8 misses (worst
       8.28 at aafe3be), and ``scope:propagated_width_threshold`` says
       that no library leaves the band out, while ``build/sample/`` now
       writes ``band mu 1.1``. The warm_mid miss of 5.18 is listed
       nowhere. The plan (sections 4.3 and 6.1) holds every row at common
       μ nodes and names no T_90.
     - moderate
     - Update datasheet section 15, the pending rows and the plan with the
       run that adopts the rule, and list the miss by name.
     - datasheet sections 15.1 to 15.4 and ``signoff/pending``; the plan is the user's and is not edited
   * - 101
     - The reader takes garbled numbers in a ``full`` line. It read a
       T_OUT or an edge ten times too large, a T_OUT of 50.0 ps below the
       node before it (86.2 ps), and a file whose ``prop_full_swing`` is
       0.8, which the table code then reads at 0.9 (the playback refuses
       that file by its settings). It refused 3 or 5 values, ``tail``,
       nan, inf, a unit suffix, a mark, a repeated or a missing line, a μ
       outside its bracket, a swing below 0.9 or above the next node's,
       and format 6.
     - minor
     - Refuse a T_OUT outside those of the nodes around T_90 and an edge
       below that of the next full-swing node, which no measured row
       shows, and refuse a file whose full-swing level differs from the
       reader's.
     - ``tests/test_propagated_full.py`` (T_OUT falling, a knee edge above T_90's, ``prop_full_swing 0.8``); a T_90 edge ten times too large is still read
   * - 102
     - The reader checks that T_90 lies between its nodes, not that the
       bisection converged or that its lower end ran partial. By the
       reader's code, a deck whose loop ran no halving passes with T_90
       on the node. A monotone swing between the nodes is assumed and
       never checked. The brackets measured here were 0.007 to 0.055 %
       (lower end to T_90).
     - minor
     - Refuse a bracket wider than the node interval allows after
       ``FULL_STEPS`` halvings, and print the swing of the lower end.
     - ``tests/test_propagated_full.py`` (a bracket just too wide); the lower end's swing is not printed
   * - 103
     - One row without a full swing refuses every query of its planes.
       ``lookup_full_threshold`` needs T_90 in every VDD and TEMP row at
       the C_OUT and t_edge nodes around a query, because the cubics read
       whole planes. A row that passes but does not swing fully by 5 ns
       therefore raises MarkBoundary at every T_IN, even where the query's
       own corner rows swing fully. The slowest rows run here (a21oi_1
       pin A1 and mux2_1 pin A0 at 24 fF, 0.80 V, -40 °C and 1,000 ps)
       swing fully by 1.72 ns, so it was not reached.
     - minor
     - Read T_90 from the query's own corner rows where a plane lacks it,
       or count the refused queries in the library's report.
     - open
   * - 104
     - The T_90 bisection adds 8 transients a row, 21 % of the mean of
       37.9 over the 76 rows run here, to a propagation library of about
       31,000 rows that is already estimated at about 4 hours on eight
       cores against a goal of two. Neither the budget nor the datasheet
       counts it.
     - minor
     - Count it in the budget. Five halvings leave 0.3 % on an interval of
       1.1, below the measured interpolation error of T_90, so fewer steps
       can be tried with a side-by-side comparison.
     - datasheet section 15.2 counts the T_90 runs; the knee adds one run a row, and ``bench/library_budget.py`` counts neither; open

The change the review read was committed as d167180 to c6a9806. The findings
were taken up as follows. For row 95 each row gained a knee point at 1.04
times T_90, and the full-swing edge follows the square root of μ - μ_90 up to
the first node past it (commit e5d2daa). The form was chosen on 120 rows at
seed 1 (datasheet section 15.3). At seed 20261222 and the earlier μ nodes the
edge misses away from 90 % fell from 11 to 4. Rows 101 and 102 gained
refusals in the reader and the record reader at the same commit, and
``characterise --cells`` was mended at b4effeb for the fault build that the
first run of the polarity fault met. Row 97 added μ = 1.12 to the bench.
Rows 94, 96, 97, 99 and 103 stay open and the first four stand on
``signoff/pending``. Row 94 corrects an earlier reading of the warm_mid miss
as a precision straddle of the bench's own T_TH. Its T_IN stays below T_90 at
1.3 times either end of the bench's bracket, so the miss is the library's
0.06 % error in T_90 at a point 0.05 % from it. Repeating the seed 1 study as
``bench/propagated_full_swing.py`` failed one deck of 120 at a T_90
bisection run whose swing lay just below 90 % and was echoed as 0.9. The deck
judged the full swing from that echo, so the 10 % crossing it then measured
did not exist. Commit 685a8c1 judges it at full precision.
