====================
wavestrike datasheet
====================

wavestrike measures how IHP SG13G2 combinational cells respond to particle
strikes below nominal supply. Every figure below comes from the project's own
ngspice 45 runs on the kit's transistor netlists (``sg13g2_stdcell.spice``),
with the typical MOS corner (``mos_tt``), the kit's ``.spiceinit`` and
``PDK=ihp-sg13g2``. The method follows the IHP workshop talk
"Characterization and Modeling of SET Effects in Standard Combinational
Cells", section 2. This edition covers critical charge of the seven cells of
the study (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor2_2, sg13g2_a21oi_1,
sg13g2_mux2_1, sg13g2_xnor2_1 and sg13g2_buf_4) over every axis.


1 Critical charge
=================

The struck cell (the target) is placed with its inputs held at a static
vector and its output node loaded by one sg13g2_inv_1 of size S_L and a wire
capacitance C_L to ground. The target's size S_T and the load's size S_L are
the device multiplier ``m`` of their instances. The load is the kit's
sg13g2_inv_1 written under a name of its own (``ws_load_inv_1``) into a file
of its own, so that an edit of the target's netlist never reaches it. The
output level is taken from an ngspice operating point at each condition and must agree with the
cell's Liberty function, read through OpenSTA from the kit's typical Liberty.
No table of that Liberty is read.

The strike is the double-exponential current of the talk (section 2)::

   I(t) = Q / (τ_f - τ_r) · (exp(-t/τ_f) - exp(-t/τ_r))

It is placed at the output node. The internal nodes of the two-stage cells
(sg13g2_buf_4, sg13g2_mux2_1 and sg13g2_xnor2_1) are not struck, so their
figures describe a strike at the output node only. Two strikes are made at
every vector and condition. The opposing strike pushes the node toward the other rail (charge
collected at the drain of the off n-type device when the output is high, at
the off p-type device when it is low). The reinforcing strike pushes it toward
its own rail. Both are run in the same way, and the operating point alone
decides which physical direction each one takes.

Q_CRIT is found by bisection on the collected charge Q. The criterion is that
the output crosses VDD/2 within the transient. The upper bracket end
(2000 fC) is run first. A strike that does not upset the node there is
recorded as the mark ``no_upset`` and gets no value. Otherwise the bracket
from 0.1 to 2000 fC is halved 12 times on a logarithmic scale, which leaves a
final bracket ratio of 1.0024 (an eighth of the 2% bound is 1.0025), and the
upper end of the final bracket is reported. Each transient ends at the first
VDD/2 crossing (ngspice ``stop when``), because the upset is decided there,
and otherwise at 0.4 ns, by which time the strike has delivered all but
0.04% of its charge. The log line of a transient that ends early names the
crossing level and the last value, and the parser accepts an early end only
at or past that level, so an aborted run is never taken for an upset. A node
that upsets at every step is recorded as ``below_range``. In every correct run the reinforcing strike
gives ``no_upset``.


2 Study settings
================

The settings of the critical-charge runs are listed in the following table.
Each is held once in ``wavestrike/conditions.py``. τ_r, τ_f, the load cell and
the criterion define the metric, so they are written into the header of every
``CELL.set``, and the playback refuses a library whose settings differ from
its own.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - Value
     - Note
   * - τ_r, τ_f
     - 5 ps, 50 ps
     - rise and fall time constants of the strike
   * - bracket
     - 0.1 to 2000 fC
     - upper end run first
   * - bisection steps
     - 12
     - final bracket ratio 1.0024
   * - transient
     - 0.4 ns, 1 ps largest step
     - one run per charge, ended at the first VDD/2 crossing
   * - criterion
     - output crosses VDD/2
     - minimum (output high) or maximum (output low) of the transient
   * - load
     - sg13g2_inv_1, m = S_L, plus C_L
     -
   * - process
     - typical (``mos_tt``)
     -
   * - points per deck
     - at most 200
     - ``destroy all`` after every transient

The study's axes and the grid of its table models are listed in the
following table. The CI sample uses the part of the grid given in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 20 10 20 30 20

   * - Axis
     - Unit
     - Range
     - Library grid
     - CI sample
   * - VDD
     - V
     - 0.80 to 1.20
     - 0.80 0.85 0.90 0.95 1.00 1.10 1.20
     - all
   * - TEMP
     - °C
     - -40 to 125
     - -40 25 125
     - all
   * - C_L
     - fF
     - 0 to 10
     - 0 2 5 10
     - 2 5
   * - S_T, S_L
     -
     - 1 to 4
     - 1 2 4, all nine pairs
     - (1, 1), and (2, 4) for sg13g2_inv_1 only

The library grid is where the main job starts. The grid proof of section 4
adds points to a cell's axes where its interpolation needs them, so the axes
of a written ``CELL.set`` can be finer than the table above. The nominal
point of the proof is 2 fF, 1.20 V and 25 °C.


3 Table model
=============

Each cell's results are written to ``CELL.set``, one table for every vector,
strike and size pair, over C_L, VDD and TEMP. A table holds values in fC or
the marks. A query is interpolated multilinearly. A query whose weighted grid
corners hold a mark returns that mark only when all of them hold it, and is
refused when marks and values meet, because marks are never interpolated
across. A query outside the grid is refused. The file holds no commit,
command or date, so two builds of the same results are byte-identical.

The reader refuses a file whose header lines (``format``, ``cell``,
``metric``, ``setting`` and ``axis``) are missing, repeated or placed after
the first table, an axis value that is not finite, and a table value that is
neither a mark nor a finite positive charge.

Where the least or greatest Q_CRIT of a cell is reported, ``below_range``
ranks under every value and is printed as "< 0.1" fC, and an opposing
``no_upset`` ranks above every value and is printed as "> 2000" fC. The
reinforcing ``no_upset``, which every correct run gives, is passed over by
the greatest.


4 Grid proof
============

Every table that ``wavestrike characterise`` writes to ``build/lib/`` is
checked by direct runs of the characterisation deck at points off its grid.
For every table (cell, vector, strike and size pair), the midpoint of every
interval of C_L, VDD and TEMP is run on the line through the nominal point,
that is with the other two axes at 2 fF, 1.20 V or 25 °C. For
S_T = S_L = 1 the centre of every C_L × VDD × TEMP grid cell is run too,
because errors of the three axes can add up there. Each check is judged by
the ratio of section 8, against the full bound of 2% or 0.1 fC.

An interval whose check exceeds half the bound (a ratio above 0.5) is split
into thirds. The two new values are added to that axis for the whole cell,
for every table and size pair, and only the points that this adds are
simulated. Thirds are used, not the midpoint, because the sign-off's corners
and loads lie on midpoints of the library grid and must stay off it. A failing
centre splits all three of its intervals. An interval is split at most twice,
counted from the library grid. A cell with a check still above 0.5 after
that is not written to ``build/lib/``, and stands on ``signoff/pending`` by
name with its worst ratio. The CI sample is not proved, to hold CI's time,
and is played back by signoff instead.

The proof of the library run at commit fc9975e on 2026-12-20 is listed in
the following table and kept in ``doc/figures/grid_proof.csv``. That file was
written by a second run of ``wavestrike characterise`` at commit baac48a,
which found every deck of the first run in the cache and wrote the same
seven ``CELL.set`` files byte for byte. A check counts each strike
separately.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 13 45

   * - Cell
     - Checks
     - Splits
     - Worst ratio
     - Worst at (opposing strike, grid-cell centre, S_T = S_L = 1)
   * - sg13g2_inv_1
     - 540
     - 0
     - 0.317
     - A=1, 1 fF, 0.925 V, 75 °C
   * - sg13g2_nand2_1
     - 1080
     - 0
     - 0.330
     - A=1 B=0, 1 fF, 1.15 V, 75 °C
   * - sg13g2_nor2_2
     - 1080
     - 0
     - 0.376
     - A=1 B=1, 7.5 fF, 0.875 V, 75 °C
   * - sg13g2_a21oi_1
     - 2160
     - 0
     - 0.348
     - A1=1 A2=1 B1=1, 7.5 fF, 0.875 V, 75 °C
   * - sg13g2_mux2_1
     - 2160
     - 0
     - 0.362
     - A0=0 A1=1 S=0, 7.5 fF, 0.925 V, 75 °C
   * - sg13g2_xnor2_1
     - 1080
     - 0
     - 0.323
     - A=1 B=1, 1 fF, 1.05 V, 75 °C
   * - sg13g2_buf_4
     - 540
     - 0
     - 0.389
     - A=1, 3.5 fF, 1.05 V, 75 °C

All seven cells were proved on the library grid without a split. Of the
8,640 checks, 4,320 compared marks (every reinforcing strike, ``no_upset``
on both sides), and 278 lay above a quarter of the bound. The worst check on
a line through the nominal point was 0.31 (sg13g2_buf_4, A=1, S_T = 2,
S_L = 1, 75 °C), and the worst on each axis were 0.16 for C_L, 0.27 for VDD
and 0.31 for TEMP. Every worst point lies at 75 °C, in the middle of the
widest TEMP interval (25 to 125 °C). The half bound
is the proof's limit, not the whole bound, because the grid-cell centres are
checked at S_T = S_L = 1 only, and the other eight size pairs need the
margin. The centre checks answer case 2 of the second review (the design
review, section 3, row 15). Where errors of C_L, VDD and TEMP add up at a
centre, they reached 0.39 of the bound at most.


5 Library figures
=================

The library of all seven cells was built by ``wavestrike characterise`` at
commit fc9975e on 2026-12-20, every static vector at all nine size pairs, on
the library grid of section 2, with both strikes. The operating point of
every vector agreed with the Liberty function at every condition. The
opposing strike of each cell is summed up in the following table (extremes
over every vector, size pair and condition).

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 10 9 17 10 17

   * - Cell
     - Vectors
     - Tables
     - Opposing values
     - Least (fC)
     - Least at
     - Greatest (fC)
     - Greatest at
   * - sg13g2_inv_1
     - 2
     - 36
     - 1512
     - 5.73
     - A=0
     - 100.73
     - A=1
   * - sg13g2_nand2_1
     - 4
     - 72
     - 3024
     - 4.72
     - A=1 B=1
     - 140.97
     - A=0 B=0
   * - sg13g2_nor2_2
     - 4
     - 72
     - 3024
     - 7.03
     - A=0 B=0
     - 316.11
     - A=1 B=1
   * - sg13g2_a21oi_1
     - 8
     - 144
     - 6048
     - 4.51
     - A1=0 A2=1 B1=0
     - 143.72
     - A1=1 A2=1 B1=1
   * - sg13g2_mux2_1
     - 8
     - 144
     - 6048
     - 6.23
     - A0=1 A1=1 S=0
     - 108.05
     - A0=0 A1=1 S=0
   * - sg13g2_xnor2_1
     - 4
     - 72
     - 3024
     - 4.59
     - A=0 B=0
     - 89.69
     - A=1 B=1
   * - sg13g2_buf_4
     - 2
     - 36
     - 1512
     - 22.28
     - A=1
     - 365.46
     - A=0

Every least value lies at S_T = S_L = 1, 0 fF, 0.80 V and -40 °C, and every
greatest at S_T = S_L = 4, 10 fF, 1.20 V and -40 °C. No opposing strike gave
a mark, and every reinforcing strike gave ``no_upset``. sg13g2_buf_4 is the
most robust by a factor of about four, because its output stage is four
times the size of an inverter's.

The cells are ranked by their least Q_CRIT at S_T = S_L = 1 and C_L = 2 fF
over the vectors and the three temperatures of the grid, at the chip's
supplies, in the following table (``wavestrike findings`` at commit 3964f79,
kept in ``doc/figures/qcrit_ranking.csv``). The vector and temperature of
each least value are given in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 8 31 31 30

   * - Place
     - 0.80 V
     - 0.90 V
     - 1.00 V
   * - 1
     - sg13g2_a21oi_1, 5.508 fC (A1=0 A2=1 B1=0, -40 °C)
     - sg13g2_a21oi_1, 7.380 fC (A1=0 A2=1 B1=0, -40 °C)
     - sg13g2_a21oi_1, 9.513 fC (A1=0 A2=1 B1=0, -40 °C)
   * - 2
     - sg13g2_xnor2_1, 5.588 fC (A=0 B=0, -40 °C)
     - sg13g2_xnor2_1, 7.488 fC (A=0 B=0, -40 °C)
     - sg13g2_xnor2_1, 9.628 fC (A=0 B=0, -40 °C)
   * - 3
     - sg13g2_nand2_1, 5.725 fC (A=1 B=1, -40 °C)
     - sg13g2_nand2_1, 8.051 fC (A=1 B=1, -40 °C)
     - sg13g2_nand2_1, 10.813 fC (A=1 B=1, -40 °C)
   * - 4
     - sg13g2_inv_1, 6.897 fC (A=0, -40 °C)
     - sg13g2_inv_1, 9.698 fC (A=0, -40 °C)
     - sg13g2_inv_1, 12.807 fC (A=0, 25 °C)
   * - 5
     - sg13g2_mux2_1, 7.380 fC (A0=1 A1=1 S=0, -40 °C)
     - sg13g2_mux2_1, 10.278 fC (A0=1 A1=1 S=0, -40 °C)
     - sg13g2_mux2_1, 13.377 fC (A0=1 A1=1 S=0, 25 °C)
   * - 6
     - sg13g2_nor2_2, 8.110 fC (A=0 B=0, -40 °C)
     - sg13g2_nor2_2, 11.213 fC (A=0 B=0, -40 °C)
     - sg13g2_nor2_2, 14.736 fC (A=0 B=0, 25 °C)
   * - 7
     - sg13g2_buf_4, 23.441 fC (A=1, -40 °C)
     - sg13g2_buf_4, 33.203 fC (A=1, 25 °C)
     - sg13g2_buf_4, 43.636 fC (A=1, 25 °C)

The order is the same at all three supplies. sg13g2_a21oi_1 and
sg13g2_xnor2_1 are the least robust, within 2% of each other, and both are
weakest at a vector whose output is high and pulled up through a series pair
of PMOS devices. sg13g2_buf_4 needs about three times the charge of the next
cell, sg13g2_nor2_2.


6 Comparison with the talk
==========================

The talk (section 3) makes two statements on critical charge. Each was
counted over the library grid by ``wavestrike findings`` at commit 3964f79
(``doc/figures/qcrit_statements.csv``), for the opposing strike at every
vector, load and temperature.

Q_CRIT rises with the size of the target and of the load, and the target has
the stronger effect. This holds at every one of the 2,688 conditions
counted: Q_CRIT rises from S = 1 to 2 to 4 for the target at S_L = 1 and for
the load at S_T = 1, and Q_CRIT at S_T = 4, S_L = 1 exceeds that at S_T = 1,
S_L = 4 everywhere.

A cell is more robust at higher supply and at lower temperature. The supply
half holds everywhere: Q_CRIT rises at each of the 20,736 steps of the VDD
grid. The temperature half holds only at the top of the range. From 0.80 to
0.90 V every cell is more robust at 125 °C than at -40 °C at every
condition, and the least Q_CRIT of every cell lies at -40 °C at 0.80 V. The
share of conditions at which Q_CRIT at -40 °C exceeds that at 125 °C is
listed in the following table for each supply (1,152 conditions each, every
vector, size pair and load).

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - VDD
     - -40 °C above 125 °C
   * - 0.8 V
     - 0 of 1152
   * - 0.85 V
     - 0 of 1152
   * - 0.9 V
     - 0 of 1152
   * - 0.95 V
     - 68 of 1152
   * - 1 V
     - 440 of 1152
   * - 1.1 V
     - 1042 of 1152
   * - 1.2 V
     - 1140 of 1152

The crossover lies between 1.00 and 1.10 V. This is the temperature
inversion of CMOS at low supply, where the threshold voltage that rises as the
die cools lowers the restoring current more than the higher mobility raises
it. It was not separated into those two parts here. For the chip, which runs
from 0.80 to 1.00 V, the cold end is the worst case of critical charge. The
least Q_CRIT of the ranking above lies at -40 °C up to 0.90 V, and at -40 or
25 °C at 1.00 V, never at 125 °C.


7 Sample figures
================

The CI sample contains sg13g2_inv_1 at S_T = S_L = 1 and at S_T = 2,
S_L = 4, and sg13g2_nand2_1 at S_T = S_L = 1, on C_L of 2 and 5 fF and the
whole VDD and TEMP grid, with every static vector and both strikes. That is
672 points, 336 of them bisections. The figures below were made by
``make run`` in the two-core run of ``.ci/run`` on a clean clone of commit
f79a433 on 2026-12-20. The figures of the previous edition were made with
the first transient setting, from which the lever comparison of section 10
found every value of the sample within 0.18%.

The critical charge of the opposing strike at selected conditions is listed
in the following table (C_L = 2 fF unless stated).

.. list-table::
   :header-rows: 1
   :widths: 16 10 7 6 7 11 11 11 11 10

   * - Cell
     - Vector
     - Output
     - Drain
     - S_T, S_L
     - 1.20 V 25 °C (fC)
     - 0.80 V 25 °C (fC)
     - 0.80 V -40 °C (fC)
     - 0.80 V 125 °C (fC)
     - 1.20 V 25 °C 5 fF (fC)
   * - sg13g2_inv_1
     - A=0
     - 1
     - n
     - 1, 1
     - 19.46
     - 7.17
     - 6.90
     - 7.82
     - 22.28
   * - sg13g2_inv_1
     - A=0
     - 1
     - n
     - 2, 4
     - 42.80
     - 15.77
     - 15.13
     - 17.37
     - 45.47
   * - sg13g2_inv_1
     - A=1
     - 0
     - p
     - 1, 1
     - 24.01
     - 7.76
     - 7.17
     - 8.31
     - 27.04
   * - sg13g2_inv_1
     - A=1
     - 0
     - p
     - 2, 4
     - 52.31
     - 17.16
     - 15.88
     - 18.50
     - 55.17
   * - sg13g2_nand2_1
     - A=0 B=0
     - 1
     - n
     - 1, 1
     - 33.20
     - 11.38
     - 10.94
     - 12.53
     - 36.31
   * - sg13g2_nand2_1
     - A=0 B=1
     - 1
     - n
     - 1, 1
     - 20.32
     - 7.67
     - 7.40
     - 8.35
     - 23.10
   * - sg13g2_nand2_1
     - A=1 B=0
     - 1
     - n
     - 1, 1
     - 20.57
     - 7.69
     - 7.43
     - 8.39
     - 23.33
   * - sg13g2_nand2_1
     - A=1 B=1
     - 0
     - p
     - 1, 1
     - 17.20
     - 6.13
     - 5.73
     - 6.54
     - 19.84

Over the whole sample grid, Q_CRIT of sg13g2_inv_1 lies between 6.90 and
27.70 fC at S_T = S_L = 1 and between 15.13 and 56.38 fC at S_T = 2,
S_L = 4 (84 values each), and that of sg13g2_nand2_1 between 5.73 and
37.83 fC (168 values). Every reinforcing strike gave ``no_upset``.


8 Playback
==========

The table models are played back by signoff. Its bench
(``decks/playback_qcrit.sp``, run by ``wavestrike playback``) includes
signoff's own model header and kit netlists, takes each direction from its
own operating point, states the charge in coulombs, and finds Q_CRIT again by
a 20-step bisection with every transient run to 1 ns, so it takes none of the
levers of section 10. It shares no code with characterisation other than the
library reader. It takes the input pins from the ports of signoff's netlist,
checks them against the inputs of the Liberty function, and plays back every
combination of them at every size pair given on its command line (``1x1``
for every cell, ``sg13g2_inv_1:2x4`` for one). A vector or size pair for
which the library holds no table is named on the bench's error output and
scores 10, and a library made with other study settings, a garbled
``CELL.set`` or a size pair that the command line does not give is refused.
Each point is judged by::

   qcrit_error_ratio = |Q_lib - Q_direct| / max(0.02 · Q_direct, 0.1 fC)

which must not exceed 1. A mark that disagrees with the direct run scores 10.
All corners lie off the grid in VDD and TEMP, and every load lies off the
C_L grid. The grid proof splits intervals into thirds, so no corner or load
lands on a refined grid either.

The two configurations are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Configuration
     - Library
     - Corners
     - Loads
   * - ``signoff/sample.toml``
     - ``build/sample/``, run in CI with four planted faults
     - cold_high 1.15 V -10 °C, warm_mid 0.925 V 60 °C, hot_low 0.825 V 100 °C, edge 1.18 V 118 °C, and the twelve VDD and TEMP grid-cell centres of the sample
     - 3.3 fF
   * - ``signoff/library.toml``
     - ``build/lib/``, every cell, vector and size pair
     - the four above and cold_low 0.825 V -10 °C
     - 1, 3.3 and 7.7 fF

The results of ``signoff run signoff/sample.toml`` in the two-core CI run at
commit f79a433 are listed in the following table, as printed by
``wavestrike report``. Marks are counted among the points. The verdict was
SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 20 25

   * - Cell
     - Points
     - Marks
     - Worst ratio
     - Worst at
   * - sg13g2_inv_1
     - 128
     - 64
     - 0.335
     - 0.825 V 75 °C, A=0, S_T = 2, S_L = 4
   * - sg13g2_nand2_1
     - 128
     - 64
     - 0.329
     - 1.05 V 75 °C, A=0 B=0

Every mark agreed with its direct run. ``wavestrike report`` draws the error
histogram of each cell into ``build/report/`` and prints the counts. A row in
which the library and the direct run hold the same mark carries no error and
is left out of the picture, while a mark that disagrees is drawn at 10, and
the picture's title counts both.

``signoff run signoff/library.toml`` was run whole on the library of
section 5 at commit 643ae56 on 2026-12-20, with the tests run twice beside
it. It played back 8,640 points (every cell, vector, size pair and strike at
the five corners and three loads), and its spec row took 3,389 s. The
verdict was SIGNOFF PASS. The results are listed in the following table, as printed
by ``wavestrike report --signoff build/signoff/library``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 14 42

   * - Cell
     - Points
     - Marks
     - Worst ratio
     - Worst at (opposing strike)
   * - sg13g2_inv_1
     - 540
     - 270
     - 0.329
     - cold_low, 1 fF, A=0, S_T = 4, S_L = 2
   * - sg13g2_nand2_1
     - 1080
     - 540
     - 0.363
     - warm_mid, 1 fF, A=1 B=0, S_T = 4, S_L = 2
   * - sg13g2_nor2_2
     - 1080
     - 540
     - 0.304
     - warm_mid, 1 fF, A=0 B=0, S_T = 4, S_L = 4
   * - sg13g2_a21oi_1
     - 2160
     - 1080
     - 0.332
     - warm_mid, 1 fF, A1=1 A2=0 B1=0, S_T = 4, S_L = 1
   * - sg13g2_mux2_1
     - 2160
     - 1080
     - 0.348
     - cold_low, 1 fF, A0=1 A1=0 S=0, S_T = 4, S_L = 1
   * - sg13g2_xnor2_1
     - 1080
     - 540
     - 0.326
     - cold_low, 1 fF, A=1 B=1, S_T = 2, S_L = 1
   * - sg13g2_buf_4
     - 540
     - 270
     - 0.393
     - cold_low, 7.7 fF, A=1, S_T = 4, S_L = 1

Every mark agreed with its direct run, and no point exceeded 0.39 of the
bound. 266 of the 8,640 points lay between 0.3 and 0.5 of it.


9 Independent checks
====================

The critical-charge figures are compared with a hand calculation or a second
simulation at one point each, as listed in the following table. They are
tests of ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Figure
     - Second source
     - Tolerance
   * - Q_CRIT of a node with one capacitor C and no transistors, held high or low
     - C · VDD / 2, at 0.8 and 1.2 V and C_L of 0 and 2 fF
     - 1%
   * - injected charge
     - ``meas integ`` of the strike current against the requested 10 fC, with its sign for both directions
     - 0.5%
   * - Q_CRIT of sg13g2_inv_1, A=0, 1.20 V, 25 °C, 2 fF
     - 19.45 fC from a second simulation during the design review (19.46 fC in the sample run of section 7)
     - 2%
   * - bracket ends
     - capacitor nodes with thresholds 0.5% inside and outside each end
     - value within 1%, or the mark


10 Throughput
=============

Each deck loads the models once and sweeps its points in one ngspice session.
``bench/session_vs_process.py``, a bench run by hand and not a test, measures
this against one ngspice process for every operating point and transient, on
the same six points (sg13g2_inv_1, A=0, 2 fF, 25 °C, 0.8, 1.0 and 1.2 V, both
strikes), pinned to one core. Both ways gave the same Q_CRIT at every point. The result of
``bench/session_vs_process.py --repeat 3`` at commit 5d6fc23 on 2026-12-19 is
listed in the following table. It was made with the first transient setting
(1 ns, no stop at the crossing, 14 steps).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Way
     - Points
     - ngspice runs
     - CPU (s)
     - Points per CPU-second
   * - one session
     - 6
     - 1
     - 3.18
     - 1.89
   * - one process a run
     - 6
     - 51
     - 9.38
     - 0.64

One session gives 2.95 times the points per CPU-second.

The transient setting was then changed in three steps, each taken only
after a side-by-side run over the whole CI sample (672 points, with
sg13g2_inv_1 at both size pairs) kept every point within a quarter of the
bound (0.5% or 0.025 fC) of the first setting, with every mark equal.
``bench/stop_levers.py`` runs the sample under each setting with a cache of
its own and exits 1 when a point lies beyond that. Its run at commit 83a7a35
on 2026-12-20 (two jobs, beside the library run) is listed in the following
table and kept in ``doc/figures/stop_levers.csv``. Each row adds one lever to
the row above it.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 17 17

   * - Setting
     - Transients
     - CPU (s)
     - Worst share of a quarter bound
     - Worst change
     - Marks changed
   * - 1 ns, every run to its end, 14 steps (first setting)
     - 5376
     - 909
     - 0
     - 0
     - 0
   * - stop at the first VDD/2 crossing
     - 5376
     - 550
     - 0
     - 0
     - 0
   * - and 0.4 ns instead of 1 ns
     - 5376
     - 312
     - 0
     - 0
     - 0
   * - and 12 steps instead of 14 (study setting)
     - 4704
     - 269
     - 0.365
     - 0.18% (nand2_1, A=0 B=1, 5 fF, 0.85 V, 125 °C)
     - 0

The two stops changed no value at all, because the upset is decided at the
first crossing and the strike has delivered all but 0.04% of its charge by
0.4 ns. The 12-step bracket moves a value by at most one step of 0.24%.
Together they cut the CPU time of the sample by a factor of 3.4. A largest
transient step of 10 ps instead of 1 ps was not taken, because in one deck
of the design review it moved Q_CRIT at 1.20 V by 2.4%.

The library run of section 5, ``wavestrike characterise`` at commit fc9975e
on 2026-12-20 with eight jobs, is summed up in the following table, as it
printed its figures. The machine was shared for about 58 of its 93 minutes,
with the lever bench above (two jobs) and then the two-core CI run of
section 11, so its wall time is an upper bound.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Part
     - Decks
     - Points
     - Wall (s)
     - Note
   * - library grid
     - 864
     - 48,384
     - 4,895
     - 338,688 transients
   * - grid proof, one round
     - 1,536
     - 8,640
     - 658
     - no split was needed
   * - whole run
     - 2,400
     - 57,024
     - 5,556
     - 38,022 s of CPU, 1.50 points per CPU-second

The run printed 1.27 points per CPU-second, because it counted only the
library grid's points against the CPU time of the whole run. The proof's
points are counted since commit baac48a. The goal of one hour on eight cores
was missed. The CPU time alone is 79 minutes of eight cores at full use, so
the miss does not come from the sharing, and it stands on ``signoff/pending``
as ``goal:qcrit_library_hour``. The next lever is a bracket taken from the
neighbouring point and proved at both ends by a run, which is not built.


11 CI
=====

CI builds the sample, builds it again with a fresh cache and compares the
two byte for byte, runs signoff with its four planted faults, and prints the
pending list. The step times of ``.ci/run`` on clean clones with HOME empty
are listed in the following table. The two-core run, at commit f79a433 on
2026-12-20, was pinned to two cores (``taskset -c 0,1``) while the library
run of section 10 used all eight, so its times are upper bounds.
The eight-core run, at commit 6b6c460 on 2026-12-20, had the machine to
itself. Both runs ended in SIGNOFF PASS with the same worst ratios and fault
figures.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Step
     - Two cores (s)
     - Eight cores (s)
     - Work
   * - install
     - 9
     - 4
     - Debian packages, checks for ngspice, OpenSTA, signoff and the PDK
   * - setup
     - 61
     - 49
     - ``make venv``, the set-up that ``make run`` and ``make test`` make on first use
   * - test
     - 21
     - 16
     - ``make test``
   * - sample
     - 212
     - 33
     - ``make run``, 672 points in 24 decks (2.94 points per CPU-second on eight cores)
   * - rebuild
     - 216
     - 35
     - the sample again with its own cache, compared byte for byte
   * - signoff
     - 1456
     - 327
     - playback at 16 corners, and four faults (1,198 s and 267 s)
   * - report
     - 5
     - 3
     - histograms
   * - total
     - 1980
     - 467
     - within the 60 minutes that CI is allowed on two cores and the 30 on eight

The planted faults are listed in the following table with the figure by
which signoff caught each in both runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Planted in
     - Caught by qcrit_error
   * - charge written in pC as fC
     - the model writer (``wavestrike/tables.py``)
     - 49.95 at warm_mid
   * - strike placed on the wrong output state
     - the step of ``decks/qcrit.sp`` that turns the output state into a direction
     - 10 (marks and values trade places) at cold_high
   * - restoring transistor's length doubled
     - the netlist writer (``wavestrike/kit.py``), pull-up PMOS of sg13g2_inv_1
     - 15.51 at edge
   * - a static vector dropped by the vector enumeration
     - ``kit.static_vectors`` (``wavestrike/kit.py``), last vector of every cell
     - 10 (the playback finds no table for inv_1 A=1) at cold_high

The build of the doubled-length fault prints the digest of each netlist it
writes. The target sg13g2_inv_1 changed (SHA-256 prefix 269c76bbdf7ab58b to
3de2bdbca85de043) and the load ``ws_load_inv_1`` kept 7fa3b20783a56d6b, so
only the target changed. At edge and 3.3 fF the library of that fault gave
13.51 fC for inv_1 A=0 against 19.59 fC direct at S_T = S_L = 1, and
29.37 fC against 41.78 fC at S_T = 2, S_L = 4 (a ratio of 14.86).
For A=1 it gave 22.91 fC against 22.89 fC direct, close to the correct
library, because the pull-up PMOS does not restore a low output.


12 Not built yet
================

Generated and propagated pulse width, the additive models and their LUT
files, the regressors and the path study are not built yet. Each stands as
a row of ``signoff/pending`` with its reason, and CI prints that list, as
does the one-hour goal of the critical-charge library.
