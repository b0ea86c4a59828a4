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
sg13g2_mux2_1, sg13g2_xnor2_1 and sg13g2_buf_4) over every axis, and the
threshold LET and generated pulse width of the CI sample (sg13g2_inv_1 and
sg13g2_nand2_1, sections 12 and 13) and of all seven cells at
S_T = S_L = 1 (section 14). Propagated pulse width is measured and tabulated
on the CI sample, and its playback is reported without a sign-off
(section 15).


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
     - 1 2 4; five pairs measured, four served (section 3)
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

A file may also serve size pairs that it holds no table for. A ``serve``
line names the metric, the served pair and the held pair that serves it
(``serve qcrit 2x2 1x1``), and the served pair must be 2 or 4 times the
held one. The multiplier m scales every device of target and load, and both
strike models are linear in the deposited charge, so scaling S_T, S_L, C_L
and the charge together by k leaves the struck node's waveform unchanged. A
served Q_CRIT or LET_TH at C_L is therefore k times the held table's value at
C_L / k, and a served width equals the held width at the same ν. Each node
is scaled before interpolation, so a node past 2000 fC or LET 80 reads
``no_upset`` or ``no_set`` as in a direct run, and a held ``below_range`` is
refused because the served value may lie inside the bracket. A served C_L
must lie within k times the held grid and within the study's 0 to 10 fF. A
pair that is neither held nor named on a ``serve`` line is refused, and a
held table is never replaced by a smaller pair's.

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

A size pair served by scaling (section 3) has checks of its own, run at the
real multiplier and judged with the served value's own bound. Its lines run
through its own nominal point on a C_L grid of k times the held nodes, the
top of 10 fF and the nominal 2 fF (0, 2, 4 and 10 fF at k = 2; 0, 2, 8 and
10 fF at k = 4). A served check that misses splits the held interval that
holds its C_L / k, and the interval of the line's own axis.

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
the following table. A check counts each strike separately.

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
margin. That run measured all nine pairs at commit fc9975e.

The library built at commit 07bdc91 (section 10) measures five pairs and
serves 2 × 2, 4 × 4, 2 × 4 and 4 × 2, whose checks run at the real
multiplier on their own C_L grids (section 3). Its proof again made 8,640
checks, 2,816 of them at the served pairs, and proved every cell without a
split. The worst ratio of each cell is that of the table above, at a 1 × 1
centre. The worst served check was 0.329 (sg13g2_nor2_2, A=0 B=1, 4 × 4,
TEMP line at 2 fF, 1.20 V and -7.5 °C, 166.67 fC against 167.77 fC direct),
and ``doc/figures/grid_proof.csv`` holds the summary of that run. The centre checks answer case 2 of the second review (the design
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
checks them and the output against the pin directions of the kit's typical
Liberty, and plays back every combination of them at every size pair given
on its command line (``1x1``
for every cell, ``sg13g2_inv_1:2x4`` for one). A vector or size pair for
which the library holds no table is named on the bench's error output and
scores 10, and a library made with other study settings, a garbled
``CELL.set`` or a size pair that the command line does not give is refused.
The pin directions are read by a small Liberty reader of the playback's
own, not through the OpenSTA script of characterisation, so that an output
swapped with an input there cannot reach both. It refuses a cell that it
cannot find, a cell without exactly one output pin, a pin that is neither
input nor output, and any text that does not parse. Port names alone cannot
tell an output from an input, so the output must also be the one signal
port of signoff's netlist that reaches the drain or source of a transistor.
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
     - ``build/sample/``, run in CI with five planted faults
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
the miss does not come from the sharing, and it stood on ``signoff/pending``
as ``goal:qcrit_library_hour`` until the five-pair library below met it.

Since commit 0af9e5e critical charge is measured at five size pairs and
serves the other four (section 3). ``wavestrike characterise --metrics qcrit
--jobs 8`` at commit 07bdc91 on 2026-12-21 found 704 of its 2,016 decks in
the cache (1 × 1, and part of 1 × 2 from an interrupted bench run) and ran
the other 1,312 alone on the machine. It took 1,986 s of wall time. The
costs kept in the cache are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Part
     - Decks
     - Points
     - CPU (s)
     - Note
   * - library grid, five pairs
     - 480
     - 26,880
     - 15,120 for the whole run
     - 188,160 transients in the run
   * - grid proof, one round, nine pairs
     - 1,536
     - 8,640
     -
     - no split was needed
   * - every deck of the library
     - 2,016
     - 35,520
     - 23,356
     - 15,104 run now, 8,252 kept from earlier runs

The whole library with its proof is 23,356 CPU-s, or 48.7 minutes of eight
cores at full use, which is inside the goal of one hour.

The same command at commit 471a500 on 2026-12-21 started from an empty
cache (a fresh checkout) and ran all 2,016 decks, with the machine's other
work limited to a few minutes of tests and benches on one core. Its figures are
listed in the following table, as it printed them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Note
   * - wall time
     - 3,352 s
     - 55.9 minutes of eight cores, inside the goal of one hour
   * - CPU time
     - 25,337 CPU-s
     - 188,160 transients, 1.40 points per CPU-second
   * - points
     - 35,520
     - 26,880 on the library grid and 8,640 proof checks, no split

Every cell's verdict and worst ratio, and the worst served check, are those
of the run at 07bdc91 (section 4), and the summary it wrote is the same as
``doc/figures/grid_proof.csv`` line for line below the title. The CPU time
is 8% above the sum of 23,356 CPU-s that the cache kept over several runs,
and the cause of that difference was not measured. ``goal:qcrit_library_hour`` left ``signoff/pending`` with this run.


11 CI
=====

CI builds the sample (critical charge, LET_TH and generated width), builds
sg13g2_inv_1 again with a fresh cache and compares the two files byte for
byte, runs signoff with its five planted faults, draws the report and prints
the pending list. The rebuild covers one cell, with every metric and size
pair of it, because two builds of the whole sample do not fit in the plan's
60 minutes on two cores. The step times of ``.ci/run`` on clean clones with a
copy of the shared documents beside them and HOME empty are listed in the
following table. The two-core run, at commit 165fcc6 on 2026-12-20, was
pinned to two cores (``taskset -c 0,1``) and still rebuilt the whole sample.
The rebuild of sg13g2_inv_1 alone (``wavestrike characterise --sample
--cells sg13g2_inv_1`` into a fresh build folder) took 438 s on two other
cores of the same machine during that run, which puts the two-core run at
about 3,790 s, past the plan's 60 minutes, which the change described
below brought within them. The eight-core run, at
commit 75af103, had the machine to itself. Both runs ended in SIGNOFF PASS
with the figures of sections 8 and 13.2, and caught every fault with the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Step
     - Two cores (s)
     - Eight cores (s)
     - Work
   * - install
     - 4
     - 4
     - Debian packages, checks for ngspice, OpenSTA, signoff and the PDK
   * - setup
     - 51
     - 45
     - ``make venv``, the set-up that ``make run`` and ``make test`` make on first use
   * - test
     - 59
     - 56
     - ``make test``
   * - sample
     - 1,207
     - 290
     - ``make run``: 672 critical-charge points, 784 LET_TH rows and 9,670 widths, in 24, 56 and 91 decks
   * - rebuild
     - 1,193
     - 112
     - sg13g2_inv_1 again with its own cache, compared byte for byte (the whole sample in the two-core run)
   * - signoff
     - 2,021
     - 460
     - both playbacks at 16 corners (530 s and 136 s), and five faults (1,489 s and 323 s)
   * - report
     - 14
     - 14
     - histograms and the delivered current
   * - total
     - 4,549
     - 981
     - CI is allowed 60 minutes, and the plan's goal is to meet them on two cores

The critical-charge playback then ended each run at its first crossing of
half the supply, where the upset is decided, as characterisation does
(``decks/playback_qcrit.sp``). A run may end before its stop time only with
its last value past half, and the reader refuses any other early end. In a
run of ``signoff run signoff/sample.toml --only spec`` on two cores, on the
working tree that became commit 7e0210e, the changed bench gave every one of
its 224 direct values at 14 of the sample's 16 corners exactly as the CI run
at commit 0faff9e had. The runs of the other two corners were stopped by
another job on the machine, so that run ended in SIGNOFF FAIL and is a
comparison only. The two-core CI
run at commit 7e0210e took 3,905 s (install 6, setup 58, test 75,
sample 1,636, rebuild 644, signoff 1,472 of which spec 416 and faults 1,053,
report 14) and ended in SIGNOFF PASS, but the other six cores ran the
library's grid proof for all of it, which slowed the sample and the rebuild
by about a third against the runs above. The signoff step fell from 2,021 s
to 1,472 s in spite of that. The two-core run at commit 7bda2d3, with the
other six cores idle, took 2,983 s (install 4, setup 41, test 61,
sample 1,004, rebuild 421, signoff 1,439 of which spec 395 and faults 1,043,
report 13), ended in SIGNOFF PASS with every fault caught, and so meets the
plan's 60 minutes on two cores with about ten minutes to spare.

Two runs on 2026-12-21 repeated these figures. The two-core run at commit
4c64cf8, pinned to two cores while the other six ran the generated-width
library of section 14.1, took 3,560 s (install 8, setup 50, test 114,
sample 1,154, rebuild 513, signoff 1,705, report 16) and ended in SIGNOFF
PASS with every fault caught, inside the 60 minutes by 40 s on a shared
machine. The eight-core run at commit c5977d8, alone on the machine, took
838 s (install 4, setup 31, test 65, sample 247, rebuild 111, signoff 372,
report 8) and ended the same way.

The two-core run at commit ffe883d, the first with propagated width in the
code, took 2,730 s (install 4, setup 42, test 110, sample 765, rebuild 470,
signoff 1,324 of which spec 371 and faults 952, report 15). It passed 1,010
tests and ended in SIGNOFF PASS with every fault caught. Its two cores were
pinned while the other six carried a lower-priority library run and the
propagation benches of section 15. CI does not build or play back
propagation yet (section 15.4), so the change added only tests to its time.

CI's time with propagation was measured on a clean clone of commit 2e758a5
in which the sample's plan built propagation by default and
``signoff/sample.toml`` held the propagated rows, their bench and the
polarity fault, none of which is committed. Pinned to two cores
(``taskset -c 6,7``) while the other six carried the runs of section 15, it
took 3,589 s (install 5, setup 39, test 107, sample 1,590, rebuild 455,
signoff 1,378 of which spec 431 and faults 946, report 14). The sample
step's propagation took 536 s of wall time. Signoff caught all six faults and
failed only ``output_edge_error`` (section 15.4). The 60 minutes hold with
11 s to spare, so the tests added since and any further metric in CI need
time made elsewhere first.

The planted faults are listed in the following table with the figure by
which signoff caught each in the two-core run. The four faults of critical
charge rebuild only the critical charge of sg13g2_inv_1 (``--metrics
qcrit``), and the polarity fault only its generated width (``--metrics
generated``), each from the sample's cache and each keeping the other metric
of the file it replaces.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Planted in
     - Caught by
   * - charge written in pC as fC
     - the critical-charge tables of the model writer (``wavestrike/tables.py``)
     - qcrit_error, 49.95 at warm_mid
   * - strike placed on the wrong output state
     - the step of ``decks/qcrit.sp`` that turns the output state into a direction
     - qcrit_error, 10 (marks and values trade places) at cold_high
   * - restoring transistor's length doubled
     - the netlist writer (``wavestrike/kit.py``), pull-up PMOS of sg13g2_inv_1
     - qcrit_error, 15.51 at edge
   * - a static vector dropped by the vector enumeration
     - ``kit.static_vectors`` (``wavestrike/kit.py``), last vector of every cell
     - qcrit_error, 10 (the playback finds no table for inv_1 A=1) at cold_high
   * - positive and negative pulse polarity swapped
     - the model writer (``wavestrike/tables.py``), both generated-width models of each size pair
     - generated_width_error, 19.83 at 1.15 V -7.5 °C

The build of the doubled-length fault prints the digest of each netlist it
writes. The target sg13g2_inv_1 changed (SHA-256 prefix 269c76bbdf7ab58b to
3de2bdbca85de043) and the load ``ws_load_inv_1`` kept 7fa3b20783a56d6b, so
only the target changed. In the two-core CI run at commit f79a433, at edge
and 3.3 fF, the library of that fault gave
13.51 fC for inv_1 A=0 against 19.59 fC direct at S_T = S_L = 1, and
29.37 fC against 41.78 fC at S_T = 2, S_L = 4 (a ratio of 14.86).
For A=1 it gave 22.91 fC against 22.89 fC direct, close to the correct
library, because the pull-up PMOS does not restore a low output.


12 Generated pulse width
========================

The generated width is the width of the pulse at the struck output. It is
measured with the bias-dependent current model of Kauppila et al., "A
Bias-Dependent Single-Event Compact Model Implemented Into BSIM4 and a 90 nm
CMOS Process Design Kit" (IEEE Trans. Nucl. Sci., 2009), which the talk uses
(section 2). The fixture, the load and the output state are those of
section 1. The model consists of the three sources listed in the following
table (``decks/generated.sp``).

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Source
     - Kind
     - Role
   * - ``bdeposit``
     - double exponential
     - deposits Q = 10.36 fC/µm · LET · L_c into the reservoir capacitor C_R, with the τ_r and τ_f of critical charge
   * - ``bnode_n``, ``bnode_p``
     - voltage-controlled current
     - delivers v(res) / R_D · tanh(V_j / V_lim) to the struck output, where V_j is the struck junction's reverse bias
   * - ``bdrain``
     - voltage-controlled current
     - takes the same current out of the reservoir, so the delivered charge equals the deposited charge

The strike is placed on the reverse-biased drain of the output, as the
operating point finds it. With the output high it is the n-drain
(V_j = v(y), charge leaves the node, a negative pulse). With the output low
it is the p-drain (V_j = VDD - v(y), the junction to the n-well at VDD,
charge enters the node, a positive pulse). At low LET the junction keeps its
bias, the tanh factor is 1, and the delivered current follows the deposit
with a lag of R_D · C_R. At high LET the output collapses to within a
millivolt of the rail, the tanh factor throttles the delivery to exactly the
current that the restoring transistor supplies, and the current shows the
plateau of the talk. The pulse then lasts about Q over that current.

The settings of the model are listed in the following table. They are held
once in ``wavestrike/conditions.py`` and written into the header of every
``CELL.set`` that holds generated width, and the playback refuses a library
whose settings differ from its own.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Setting
     - Value
     - Reason
   * - charge per LET
     - 10.36 fC/µm per MeV·cm²/mg
     - charge of one MeV·cm²/mg in silicon
   * - L_c
     - 1 µm
     - collection depth of the plan, so LET 1 deposits 10.36 fC
   * - τ_r, τ_f
     - 5 ps, 50 ps
     - those of critical charge, so LET_TH · 10.36 fC can be set beside Q_CRIT
   * - C_R, R_D
     - 1 pF, 5 Ω
     - a lag of 5 ps, a tenth of τ_f, so the delivered current follows the deposit below the plateau
   * - V_lim
     - 50 mV
     - the limit acts only once the junction has collapsed far below VDD/2, never while the node still decides the upset

LET_TH, the least LET that makes the output cross VDD/2, is found by the
bisection of critical charge with LET in place of charge
(``decks/generated_threshold.ctl``). The bracket runs from 0.1 to 80
MeV·cm²/mg, the upper end is run first, and 14 halvings on a logarithmic
scale leave a bracket ratio of 1.0004. The upper end of the final bracket is
reported. No crossing at LET 80 is the mark ``no_set`` (no SET in the
study's range), and a crossing at every step is ``below_range``. Every run
ends at its first VDD/2 crossing or at 0.4 ns, as for critical charge.

LET_TH is found on a grid of its own, finer than that of the widths. It has
the C_L and VDD nodes of the width grid, and every TEMP interval of the width
grid is cut in thirds (-40, -18.3333, 3.3333, 25, 58.3333, 91.6667 and
125 °C). Just above threshold the width grows as sqrt(ν - 1), so a relative
error δ of the interpolated LET_TH moves the width at ν = 1.02 by about
δ / (2 · 0.02), or 25 times δ. A width of 20 to 40 ps there is held to
2 ps, which LET_TH must meet to about 0.2%. LET_TH bends with temperature
below 1 V, and the temperature axis was the one that set the error of a
linear interpolation on the width grid (section 13.7).

Widths are then simulated at one common set of normalised LETs,
ν = LET / LET_TH, for every row (cell, vector, size pair, C_L, VDD and TEMP)::

   1.02 1.05 1.1 1.16 1.22 1.28 1.34 1.4 1.45 1.5 1.6 1.7 1.8 1.9 2 2.25 2.6
   3.2 3.8 4.5 5.5 7 10 14 20 28 40 56 80 112 160 224 320

The nodes lie close between 1.1 and 2 because the width bends there. Past
the square-root rise it turns onto the plateau at a ν that moves with supply
and temperature. With nodes at 1.3 and 1.5 only, the signoff run of the
sample at commit ed543cf failed generated_width_error with 1.0096 at
0.975 V and 75 °C (ν = 1.35). ``bench/nu_midpoints.py`` runs 30 rows of the sample (both
pulses of each cell, five conditions each) at every node up to ν = 20 and at
the midpoint of every interval, and compares each midpoint with the row's
interpolation. In its run at commit abea907 the worst of the 750 midpoints lay at
0.227 of its bound (sg13g2_nand2_1, A=1 B=1, 2 fF, 0.80 V, -40 °C, ν = 1.55).

Each row runs up to the first node at or above its own ceiling, which is
LET 80 over the least LET_TH that the LET_TH grid holds inside the
width-grid cells around the row. An interpolated LET_TH never lies below the
least corner of its LET_TH cell, so every corner row of a query at LET 80 or
below holds the query's ν, and no row runs far past LET 80. The width is the time between the output's two
VDD/2 crossings (``decks/generated_width_row.ctl``). A run without a crossing
is the mark ``no_set``, never a width.

The stop time of each width run is 0.5 ns plus 1.5 times Q over the
restoring current, which an operating point measures with the output clamped
to the struck drain's rail through 1 Ω. A run ends earlier, once the output
is back within 10% of VDD of its rail, the reservoir holds less than 0.1% of
the deposited charge, and 0.3 ns have passed. A run whose output is not back
by its stop time is run once more at twice the stop time, and then fails its
deck, which is never cached. Runs whose stop estimate passes 5 ns take a
largest step of 10 ps with Gear integration. All others take 1 ps with
trapezoidal integration (section 13.5).

Each cell's ``CELL.set`` holds the LET_TH and width tables after its
critical-charge tables, in the same format (``format wavestrike-set 8`` since propagation added its ``full`` and ``knee`` lines). Its
header declares each metric it holds (``metric qcrit fC``, ``metric let_th
MeV.cm2/mg``, ``metric width ps``), the settings of both metrics, the ν axis
and the three axes of the LET_TH grid (``threshold_axis cl``, ``vdd`` and
``temp``). LET_TH is interpolated by monotone cubics (the shape-preserving
Hermite cubic of Fritsch and Butland, as in scipy's PchipInterpolator), along
TEMP first, then VDD, then C_L. Each axis uses its interval and one node on
either side of it, which gives the slopes of the whole axis. A mark at a
corner of the query's cell is treated as for Q_CRIT, and a mark beside the
cell shortens the axis to the nodes up to it. On every cell the result lies
between the least and the greatest of the cell's corners, as a multilinear
value does, which the ceiling rule above needs. A width query at an absolute
LET first interpolates LET_TH. Below it the answer is ``no_set``. Above it,
ν = LET / LET_TH is looked up in each corner row of the query's grid cell and
the results are combined multilinearly in C_L, VDD and TEMP. Between ν = 1
(zero width) and 1.5 a row is interpolated in sqrt(ν - 1), because just
above threshold the width grows as the square root, and above 1.5 linearly
in ν, because on the plateau it grows in proportion to the charge. A query
above LET 80, outside the C_L, VDD or TEMP grid, or past a row's last node is
refused.

The reader refuses a file that the characterisation could not have written.
Besides the refusals of critical charge, it recomputes every row's ceiling
from the LET_TH table by the rule above and requires exactly that many
widths, refuses a mark after a width in a row, a numbered LET_TH outside the
bisection's bracket (above 0.1 and up to 80), and a LET_TH grid that does not
hold every node and both ends of the width grid. A ``characterise --metrics
qcrit`` or ``--metrics generated`` rebuild keeps the tables of the other
metric from the ``CELL.set`` that it replaces, and refuses to write where that
file lies on another grid or was made with other settings.


13 Generated-width figures
==========================

13.1 Sample figures
-------------------

``wavestrike characterise --sample`` builds LET_TH and width of the CI sample
beside its critical charge: 336 rows of the width grid (six vectors at
S_T = S_L = 1, and sg13g2_inv_1 also at S_T = 2, S_L = 4, each at two loads,
seven supplies and three temperatures) with 9,670 widths, and LET_TH alone
at 448 more rows on the four temperatures that the LET_TH grid adds. LET_TH
and the width at three LETs at 2 fF and 25 °C are listed in the following
table, as read from ``build/sample/`` as built at commit 1842ddb. The rows
of the width grid are the same in a build at commit 4cc6fa4.

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 8 12 14 14 14

   * - Cell, vector
     - Pulse
     - Sizes
     - VDD (V)
     - LET_TH
     - Width at LET 10 (ps)
     - at LET 40 (ps)
     - at LET 80 (ps)
   * - inv_1, A=0
     - negative
     - 1x1
     - 0.80
     - 0.697
     - 1693
     - 6944
     - 13926
   * - inv_1, A=0
     - negative
     - 1x1
     - 1.20
     - 1.913
     - 414
     - 1728
     - 3482
   * - inv_1, A=1
     - positive
     - 1x1
     - 0.80
     - 0.757
     - 1543
     - 6335
     - 12708
   * - inv_1, A=1
     - positive
     - 1x1
     - 1.20
     - 2.376
     - 336
     - 1410
     - 2839
   * - inv_1, A=0
     - negative
     - 2x4
     - 0.80
     - 1.533
     - 793
     - 3426
     - 6926
   * - inv_1, A=0
     - negative
     - 2x4
     - 1.20
     - 4.185
     - 179
     - 843
     - 1719
   * - nand2_1, A=1 B=1
     - positive
     - 1x1
     - 0.80
     - 0.594
     - 3271
     - 13468
     - 27037
   * - nand2_1, A=1 B=1
     - positive
     - 1x1
     - 1.20
     - 1.683
     - 634
     - 2663
     - 5362
   * - nand2_1, A=0 B=0
     - negative
     - 1x1
     - 0.80
     - 1.114
     - 842
     - 3471
     - 6961
   * - nand2_1, A=0 B=0
     - negative
     - 1x1
     - 1.20
     - 3.292
     - 200
     - 862
     - 1737

The least LET_TH of the sample is 0.555 (nand2_1, A=1 B=1, 2 fF, 0.80 V,
-40 °C), where the positive pulse is restored through the two series
n-type devices, and its widest pulse up to LET 80 is 31.6 ns (31,634.5 ps,
same vector, 2 fF, 0.80 V, -40 °C, at LET 80), as ``wavestrike characterise
--sample`` printed them in the CI runs at commits 4cc6fa4, 165fcc6 and
75af103. Each row is read at
LET 80 itself, between its nodes, because the width rises with LET. LET_TH · 10.36 fC lies close to
Q_CRIT of the same row, a little above it because the reservoir lags the
deposit. At 1.20 V, 25 °C and 2 fF, sg13g2_inv_1 A=0 has LET_TH 1.913, or
19.81 fC, against Q_CRIT 19.46 fC.

The positive and negative pulses of sg13g2_inv_1 differ beyond the 5% bound
at every LET of the table above, for example 6,944 ps against 6,335 ps at
LET 40 and 0.80 V (9.6%) and 1,728 ps against 1,410 ps at 1.20 V (23%),
because the n-type device that restores a positive pulse is stronger than
the p-type device that restores a negative one. In ν they lie closer, since
LET_TH rises with the restoring current too. The planted polarity fault
(section 13.3) swaps the two models of each size pair, LET_TH and widths
together.

13.2 Playback
-------------

The generated-width model is played back by its own signoff bench,
``generated_playback`` (``wavestrike playback generated``, with its own deck
template ``decks/playback_generated.sp``). Like the critical-charge bench it
includes signoff's header and kit netlists, enumerates every input
combination of the netlist's ports, takes the struck drain from its own
operating point, and shares no code with characterisation other than the
library reader. It holds its own copy of the model and its settings, and
refuses a library made with other settings or holding no generated tables.
At each corner it finds LET_TH directly by a 20-step bisection over 0.1 to
80, and measures widths with 1 ps trapezoidal steps at the normalised LETs
of the locked limits (1.02, 1.05, 1.15, 1.35, 1.55, 2.4 and 3 times its own
LET_TH) and at LET 70, at C_L = 3.3 fF. The points are placed in ν, not in
LET, because just above threshold the width grows as sqrt(ν - 1), so an
absolute LET that lands a fraction of a percent above some row's LET_TH
would fail by construction. Each point prints one of two figures::

   width_error_ratio  = |W_lib - W_direct| / max(0.05 · W_direct, 2 ps)
   let_th_error_ratio = |LET_TH_lib - LET_TH_direct| / max(0.02 · LET_TH_direct, 0.00965)

The floor of the last is the LET that deposits 0.1 fC. A mark that disagrees,
a missing table and a query that the library cannot answer score 10. Every
point goes into ``generated_playback.csv`` in the bench's folder.

Every width point, at every ν and at LET 70, is held to the same bound. The
locked limits give each normalised LET a key of its own (``nu1`` to
``nu7``), so signoff's header holds one ``.param`` line for each, which
ngspice reads, and the bench includes the header unchanged. It takes the
seven values from ``SIGNOFF_NU1`` to ``SIGNOFF_NU7`` and refuses a run in
which one is missing, is not a number above 1 or repeats another, or in
which a further key such as ``SIGNOFF_NU8`` or a bare ``SIGNOFF_NU`` is set.

The results of ``signoff run signoff/sample.toml`` in the eight-core CI run
of section 11, at commit 75af103 on 2026-12-20, are listed in the following
table. The verdict was SIGNOFF PASS. The spec rows of the CI runs at commits
4cc6fa4 and 165fcc6 gave the same worst ratios. No mark occurred, and every
direct run's state agreed with the library's.

.. list-table::
   :header-rows: 1
   :widths: 18 18 10 12 42

   * - Cell
     - Figure
     - Points
     - Worst ratio
     - Worst at
   * - sg13g2_inv_1
     - let_th_error_ratio
     - 64
     - 0.069
     - 0.825 V -7.5 °C, A=0, S_T = S_L = 1
   * - sg13g2_inv_1
     - width_error_ratio
     - 512
     - 0.485
     - 0.825 V -7.5 °C, A=1, S_T = S_L = 1, ν = 1.02 (26.03 ps against 25.06 ps)
   * - sg13g2_nand2_1
     - let_th_error_ratio
     - 64
     - 0.061
     - 0.975 V -7.5 °C, A=1 B=1
   * - sg13g2_nand2_1
     - width_error_ratio
     - 512
     - 0.658
     - 0.825 V -7.5 °C, A=1 B=1, ν = 1.02 (37.14 ps against 35.83 ps)

The worst width ratio at each normalised LET is listed in the following
table, before and after LET_TH was given its own grid (section 12). The
column before is ``signoff run signoff/sample.toml --only spec`` with the
bench of commit fb5307d, which holds every width to 5% or 2 ps, on the
sample built at commit 6b4aff8, whose LET_TH lies on the width grid and is
interpolated multilinearly. Its verdict was SIGNOFF FAIL, with 60 of 1,024
width points past the bound, all at ν = 1.02 and 1.05. The column after is
the CI run above.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - ν
     - inv_1 before
     - inv_1 after
     - nand2_1 before
     - nand2_1 after
   * - 1.02
     - 1.801
     - 0.485
     - 1.693
     - 0.658
   * - 1.05
     - 1.092
     - 0.344
     - 0.997
     - 0.354
   * - 1.15
     - 0.460
     - 0.176
     - 0.475
     - 0.220
   * - 1.35
     - 0.500
     - 0.392
     - 0.463
     - 0.316
   * - 1.55
     - 0.491
     - 0.444
     - 0.287
     - 0.170
   * - 2.4
     - 0.206
     - 0.113
     - 0.251
     - 0.194
   * - 3
     - 0.213
     - 0.131
     - 0.263
     - 0.213
   * - LET 70
     - 0.281
     - 0.223
     - 0.299
     - 0.271
   * - LET_TH
     - 0.282
     - 0.069
     - 0.309
     - 0.061

The worst point before shows the cause: sg13g2_inv_1, A=0, S_T = 2, S_L = 4
at 0.825 V and 75 °C had LET_TH 1.8146 in the library against 1.8044
direct (+0.56%), so the library was asked for ν = 1.0143 instead of 1.02,
and gave 20.14 ps against 23.74 ps (-15%, a ratio of 1.80). With LET_TH on
its own grid no band next to threshold has to be left out of the library.


13.3 Polarity fault
-------------------

The polarity fault swaps the positive- and negative-pulse models of each size
pair in the model writer (``tests/faults/polarity_swapped.patch``, planted
in ``wavestrike/tables.py``), so the A=0 tables of sg13g2_inv_1 hold the
LET_TH and widths of A=1 and the reverse. Its build rebuilds only the
generated width of sg13g2_inv_1 from the sample's cache
(``--metrics generated``), which runs no simulation and keeps the critical
charge of the file it replaces. In the two-core CI run of section 11 at
commit 165fcc6 generated_width_error caught it with a ratio of 19.83 at
1.15 V and -7.5 °C, with 448 of 954 points past the bound.

13.4 Independent checks
-----------------------

The generated-width figures are compared with a hand calculation or a second
simulation at one point each, as listed in the following table. They are
tests of ``make test`` (``tests/test_generated_checks.py``), and the figures
are those of a run of the same measurements at commit 1842ddb.

.. list-table::
   :header-rows: 1
   :widths: 35 35 15 15

   * - Figure
     - Second source
     - Measured
     - Tolerance
   * - LET to charge at LET 10
     - 10.36 fC/µm · 10 · 1 µm = 103.6 fC by hand, and the integral of the deposited current of the deck
     - 103.6 fC, 103.598 fC
     - exact, 0.5%
   * - width of a node held by 10 kΩ to 1.2 V with 10 fF, struck by 90 µA for 1 ns through the model's sources
     - RC charging equation, 930.68 ps
     - 930.68 ps
     - 3%
   * - delivered charge of sg13g2_inv_1, A=0, 1.20 V, 25 °C, 2 fF
     - deposited charge, 10.36 fC at LET 1 and 828.8 fC at LET 80
     - 10.357 fC, 828.62 fC
     - 1%
   * - plateau current at LET 80, same condition
     - drain current of the restoring device from an operating point with the output clamped at the collapsed voltage (0.145 mV)
     - 236.70 µA against 236.70 µA
     - 15%

In the RC check both crossings come about 5.6 ps after the hand values,
which is the lag of the reservoir, and the lag cancels in the width.

13.5 Throughput
---------------

A width run on the plateau lasts as long as its pulse, up to 31 ns at
LET 80 and 0.80 V, so the width runs dominate the cost. Their setting was
changed once, after a side-by-side run kept every point within a quarter of
its bound (5% or 2 ps, 10% or 4 ps below ν = 1.1, 2% for LET_TH) of the
reference, with every mark equal. ``bench/width_levers.py`` runs the
sample's LET_TH and widths under each setting with a cache of its own, and
beside them four library rows whose weak restoring stack gives pulses of
about 1.2 ns (sg13g2_a21oi_1 A1=0 A2=1 B1=0 at -40 and 25 °C, sg13g2_xnor2_1
A=0 B=0 and sg13g2_nand2_1 A=1 B=1, each at S_T = 1, S_L = 4, 10 fF and
0.80 V) at ν = 3 to 9 in steps of 0.25. It exits 1 when the study's own
setting lies beyond a quarter of a bound. Its run at commit 048b132 on
2026-12-20 (six cores, beside the two-core CI run of section 11) is listed
in the following table, with each worst as a share of the full bound, and
kept in ``doc/figures/width_levers.csv``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 32

   * - Setting of the width runs
     - CPU (s)
     - Sample widths, worst ratio
     - Weak rows, worst ratio
     - Worst at
   * - 1 ps trapezoidal steps (reference)
     - 1,669
     - 0
     - 0
     -
   * - 10 ps Gear steps past a 2 ns stop estimate
     - 749
     - 0.338
     - 0.384
     - xnor2_1, A=0 B=0, S_L = 4, 10 fF, 0.80 V, -40 °C, ν = 3
   * - 10 ps Gear steps past a 3 ns stop estimate
     - 612
     - 0.095
     - 0.328
     - the same row, ν = 3.5
   * - 10 ps Gear steps past a 5 ns stop estimate (study setting)
     - 749
     - 0.077
     - 0.142
     - the same row, ν = 6

Each setting ran 14,710 transients for the 336 rows and 9,114 widths of the
sample at LET 80 or below, and the 100 widths of the weak rows. LET_TH does
not depend on the setting and moved by nothing. The CPU times were taken
while the two-core CI run shared the machine, so they show the halving by
the lever and not the differences between its three thresholds.

Gear integration is needed with the 10 ps step, because trapezoidal steps of
10 ps ring at the collapsing junction and abort with "Timestep too small"
(2 of the 4 width decks of a trial at commit 69b0d7b with the step set to
10 ps: sg13g2_inv_1 at S_T = S_L = 1, 2 and 5 fF, 0.80 and 1.20 V, -40 and
125 °C). Past a stop estimate of 2 or 3 ns the 10 ps step reaches pulses of
about 1.2 ns, whose second crossing it moves by up to 1.7% (the design
review's runs at commit 276531c), so the lever is taken only past 5 ns. The weak-restore rows were added
after the design review of generated width found them (row 40), because
the sample alone kept the 3 ns setting within a quarter. In the sample step
of the two-core CI run of section 11 (commit 165fcc6) the critical-charge
decks took 99 s, the LET_TH decks 364 s and the width decks 743 s. LET_TH
takes 15 short runs a row on a grid with 2.3 times the rows of the widths
(section 13.7), and a bracket started from the neighbouring rows, which
would take 8, is not built yet (design review, row 53).


13.6 Comparison with the talk
-----------------------------

The talk states five trends of the generated width (section 3). Each was
counted over the sample's grid at LET 10, 40 and 70 by ``wavestrike findings
--library build/sample --cells sg13g2_inv_1 sg13g2_nand2_1`` at commit
1842ddb, on the sample built by the same code, and the counts are kept in
``doc/figures/width_statements.csv`` by supply and LET.
Widths are compared at equal absolute LET between neighbouring grid points,
at S_T = S_L = 1 unless named. The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 32 40

   * - Statement of the talk
     - Counted as
     - Holds
   * - width rises with LET
     - widths of a row at every ν node up to LET 80
     - in all 336 rows
   * - a larger gate narrows the pulse
     - sg13g2_inv_1 at S_T = 2, S_L = 4 against S_T = S_L = 1, because the sample has no pair that changes S_T alone
     - in all 252 cases
   * - a large load widens the pulse at high LET
     - C_L of 5 fF against 2 fF
     - in 5 of 504 cases, all at LET 70 and 0.80 or 0.85 V. The larger load narrows the pulse by a median 1 to 2% at LET 10 and by less than 0.4% at LET 40 and 70
   * - a higher VDD narrows the pulse
     - each step of the supply grid
     - in all 864 cases
   * - a lower temperature narrows the pulse
     - each step of the temperature grid
     - at 1.10 and 1.20 V in 186 of 192 cases. At 0.95 and 1.00 V in 80 of 192, and at 0.80 to 0.90 V in none of 288, where at 0.80 V the pulse at the colder end of each step is a median 15% wider

Three of the talk's statements hold on the sample without exception. The
load statement does not hold for C_L: on the plateau the pulse lasts about
the collected charge over the restoring current, and the charge that a
larger C_L takes to pull the node down is given back when the node recovers,
so C_L moves the width by a few picoseconds at most. The effect of the
load's gate size S_L alone is not in the sample. The temperature statement
holds only near nominal supply, as it does for critical charge (section 6).
Below 1.00 V the restoring current rises with temperature, so the pulse is
wider when cold, and -40 °C is the worst case of the chip's supply range for
generated width too.


13.7 LET_TH grid
----------------

``bench/let_th_grid.py`` builds LET_TH of the sample on three grids with the
characterisation's own threshold decks (14 steps), each with a cache of its
own so that its CPU time is that of a fresh build, and interpolates each
under five rules. It compares them with direct runs at 480 points off every
grid, drawn with a fixed seed within the sample's range (for each of the
eight tables of vector and size pair, six temperatures, five supplies and
two loads) and bisected in 20 steps (bracket ratio 1.0000064). Its run at
commit 165fcc6 on 2026-12-20, on six cores beside the two-core CI run of
section 11, is listed in the following table and kept in
``doc/figures/let_th_grid.csv``. Errors are those of the interpolated LET_TH
against the direct run.

.. list-table::
   :header-rows: 1
   :widths: 24 8 10 16 14 14 14

   * - LET_TH grid
     - Rows
     - CPU (s)
     - Interpolation
     - Mean (%)
     - 95th percentile (%)
     - Worst (%)
   * - width grid (3 temperatures)
     - 336
     - 246
     - multilinear
     - 0.279
     - 0.513
     - -0.570
   * - width grid (3 temperatures)
     - 336
     - 246
     - monotone cubic
     - 0.123
     - 0.342
     - +0.442
   * - temperature thirds (7)
     - 784
     - 496
     - multilinear
     - 0.083
     - 0.177
     - +0.317
   * - temperature thirds (7), study setting
     - 784
     - 496
     - monotone cubic
     - 0.041
     - 0.097
     - -0.136
   * - temperature and supply thirds (7 × 19)
     - 2,128
     - 1,919
     - monotone cubic
     - 0.040
     - 0.101
     - -0.146

The temperature axis sets the error. Three temperatures cannot follow the
bend of LET_TH below 1 V under any rule tried (Akima's cubic 0.275%, a
natural spline 0.327%, multilinear in the logarithm 1.05%). The thirds in
temperature bring the three cubics (monotone, Akima's and the spline) to a
worst of 0.136% to 0.142%, while the multilinear rule keeps 0.317% and
multilinear in the logarithm 0.605%. Thirds in the supply as well bring the
cubics no further (0.146%) at 3.9 times the CPU time. On the thirds Akima's
cubic and the spline give the same worst as the monotone cubic, which alone
keeps every value between the corners of its cell, as the ceiling rule of
section 12 needs. The remaining 0.14% is of the order of the bracket of the
14-step bisection (0.04%, its upper end reported) and the step control of
the transients. The finer grid costs twice the CPU time of the LET_TH of
the width grid, 250 CPU-s more for each build of the sample, and the width
runs are unchanged. The sign-off of section 13.2 shows the effect on the
widths next to threshold.


14 Generated-width library
==========================

LET_TH and the generated width of the library are built by ``wavestrike
characterise`` on the library grid of section 2, every static vector of the
seven cells, with the method and settings of section 12. The LET_TH grid is
the width grid with every TEMP interval cut in thirds (section 13.7).

14.1 Size pairs and cost
------------------------

Both metrics of the library are measured at five size pairs, those of the
talk's width model: S_T of 1, 2 and 4 at S_L = 1, and S_L of 2 and 4 at
S_T = 1. They are characterised in that order, 1 × 1 first. The other four
pairs are served by scaling (section 3): 2 × 2 and 4 × 4 from 1 × 1, 2 × 4
from 1 × 2 and 4 × 2 from 2 × 1. They get grid-proof checks of their own
(section 14.2) and are played back at the real multiplier (section 14.4).
A test (``tests/test_size_scaling.py``) measures inv_1 at 1 × 1 with 1 and
2.5 fF at 0.85 V and -40 °C and queries 2 × 2 at 2 and 5 fF and 4 × 4 at 4
and 10 fF against direct runs at the real multiplier, for Q_CRIT, LET_TH and
width at both drains. Its bound is one bisection bracket (1.0024 for
Q_CRIT, 1.0004 for LET_TH) plus the transient's reltol of 1e-3.
``bench/served_direct.py --csv doc/figures/served_direct.csv`` repeats those
runs, prints the worst difference of each metric and keeps every comparison
in that file. Its run at commit c547c47 on 2026-12-21, with one job, printed
the figures of the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Metric
     - Served points
     - Served against direct
   * - Q_CRIT, opposing strike
     - 8
     - within 0.165% (4 × 4 at 4 fF, A=0, -0.154%; 2 × 2 at 2 fF, A=1, +0.165%); every reinforcing strike ``no_upset`` in both
   * - LET_TH
     - 8
     - within 0.037% (A=0, 2 × 2 at 5 fF)
   * - width at ν 1.5 and 3.2
     - 16
     - equal to the 0.0001 ps printed (93.4992 to 330.5210 ps)

Each entry of the cache keeps the CPU and wall time of the run that filled it (``cost.csv``), and
``bench/library_budget.py`` sums these over the decks of the library, so a
library built over several runs is counted whole.

The 1 × 1 tables were measured on 2026-12-20 by a script outside the
repository that called ``measure_thresholds`` and ``measure_widths`` of
``wavestrike/measure/generated.py`` as the code stood between commits
0faff9e and 438c0b1, with seven jobs. ``wavestrike characterise --metrics
generated --sizes 1x1 --jobs 8`` at commit 18c1526 (its working tree held
edits to the playback and the documents only) then found every one of those
934 decks in the cache, so their texts are those of the committed code, ran
the grid proof, and wrote ``build/lib/``. The costs are listed in the
following table, as ``bench/library_budget.py --sizes 1x1 --metrics
generated --cached-only`` and ``wavestrike characterise`` printed them. The
proof shared the machine with the two-core CI run of section 11 for most of
its time.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 32

   * - Part, seven cells at S_T = S_L = 1
     - Decks
     - Points
     - CPU (s)
     - Note
   * - LET_TH
     - 224
     - 6,272 rows
     - 8,004
     - 1.28 CPU-s a row
   * - widths
     - 722
     - 78,281 widths in 2,688 rows
     - 14,736
     - 12 decks were run before the cache kept costs, and are not counted
   * - grid proof, one round
     - 1,208
     - 4,896 LET_TH and 67,365 width checks
     - 19,973
     - 3,067 s of wall time, no split

The 2 × 1 tables were begun on 2026-12-20 by the same script (166 of the
224 LET_TH decks). ``wavestrike characterise --metrics generated --sizes 1x1
2x1 --jobs 7``, started at commit 07ca5ee on 2026-12-21, ran the rest, the
grid proof of both pairs and wrote ``build/lib/``. It took 4,295 s of wall
time and 24,785 CPU-s for the 1,449 decks it ran, on eight cores shared with
a two-core CI run and a one-core test script for most of its time. Its
costs are listed in the following table, from ``bench/library_budget.py
--sizes 1x1 2x1 --metrics generated --cached-only`` and the run's own
lines. The cache keeps no label with a cost, so the proof's figure is the
run's CPU less the 2 × 1 widths and the 58 LET_TH decks it ran at their
mean cost.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 32

   * - Part, seven cells at S_T = 2, S_L = 1
     - Decks
     - Points
     - CPU (s)
     - Note
   * - LET_TH
     - 224
     - 6,272 rows
     - 8,011
     - 166 decks run on 2026-12-20
   * - widths
     - 665
     - 2,688 rows
     - 13,870
     -
   * - grid proof, lines only
     - 726
     - 1,440 LET_TH and 34,392 width checks
     - about 8,800
     - no split at either pair

The 4 × 1 tables were measured on 2026-12-21 by the script of the 1 × 1
tables at commit 8eb3a40 (the decks of ``measure_thresholds`` and ``measure_widths`` are
unchanged since 07ca5ee), with seven jobs. ``bench/library_budget.py --sizes
4x1 --metrics generated --cached-only`` gave 8,268 CPU-s for its 224 LET_TH
decks and 12,329 CPU-s for its 656 width decks, which hold 69,025 widths in
2,688 rows. Fewer widths than at 1 × 1 are needed, because LET_TH is higher
and each row reaches LET 80 at a lower ν. These tables are in the cache and
not yet in ``build/lib/``, because their grid proof has not run.

The 1 × 2 tables were measured from an empty cache in a fresh checkout on
2026-12-21. ``wavestrike characterise --metrics generated --sizes 1x2 1x4
--jobs 6`` at commit 4c64cf8 ran 147 of the 1 × 2 LET_TH decks and was
stopped, to leave time for the rest. ``wavestrike characterise --metrics
generated --sizes 1x2 --jobs 6`` at commit 5a7c63a then found those in the
cache, ran the other 77 LET_TH decks, the width decks and the grid proof of
1 × 2 and of 2 × 4, which it serves, and wrote ``build/lib/``. Both runs were
pinned to six cores. The first shared the machine with the two-core CI run
at commit 4c64cf8 (section 11) for all of its 32 minutes, and the second
with that run for its first 27 minutes and with the 1 × 4 bench below, on
two cores, for its last 80 minutes. The second took
6,557 s of wall time and 37,944 CPU-s for the 2,228 decks it ran.
``bench/library_budget.py --sizes 1x2 --metrics generated --cached-only`` at
commit 5a7c63a then summed the costs that the cache kept, which are listed
in the following table with the run's own lines. The proof's figure is the
run's CPU less the widths and the 77 LET_TH decks it ran.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 32

   * - Part, seven cells at S_T = 1, S_L = 2
     - Decks
     - Points
     - CPU (s)
     - Note
   * - LET_TH
     - 224
     - 6,272 rows
     - 10,102
     - 147 decks run by the stopped run
   * - widths
     - 692
     - 2,688 rows
     - 16,930
     -
   * - grid proof, lines of 1 × 2 and 2 × 4
     - 1,459
     - 2,880 LET_TH and 69,707 width checks
     - 16,429
     - no split; sg13g2_xnor2_1 missed (section 14.2)

These costs are 5% to 23% above those of the same decks in the earlier
runs (8,220 CPU-s for LET_TH and 16,138 CPU-s for widths at 1 × 2, summed
on 2026-12-21 by ``bench/library_budget.py --cached-only`` at a commit that
was not recorded), with eight busy cores for the whole run.

The 1 × 4 tables were measured in a build folder of their own by
``bench/library_budget.py --build build/pair14 --sizes 1x4 --metrics
generated`` at commit 5a7c63a, first on two cores and then, stopped and
started again on the same cache, on eight. Their sum from the cache, as
``bench/library_budget.py --build build/pair14 --sizes 1x4 --metrics
generated --cached-only`` printed it at commit 1d3822b, is given in the
following table. They are not proved, and are not in ``build/lib/``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 32

   * - Part, seven cells at S_T = 1, S_L = 4
     - Decks
     - Points
     - CPU (s)
     - Note
   * - LET_TH
     - 224
     - 6,272 rows
     - 9,083
     - 8,108 CPU-s in the earlier run
   * - widths
     - 672
     - 2,688 rows
     - 14,283
     - 13,813 CPU-s in the earlier run

The earlier figures were summed on 2026-12-21 by the same bench with
``--cached-only`` at a commit that was not recorded.

The critical-charge library of nine measured pairs with its proof took
38,022 CPU-s (section 10), and five measured pairs with the proof of nine
took 23,356 CPU-s. At the
rates of the tables, LET_TH and width cost about 22,000 CPU-s a size pair,
and the line checks of the grid proof about 8,800 CPU-s a pair, measured or
served. The first release then takes about 23,400 + 5 × 22,000 + 19,973 +
8 × 8,800 CPU-s, or about 224,000 CPU-s, which is 7.8 hours of eight cores
at full use. The served checks have not been run, and their cost is taken
to be that of a measured pair's lines. The goal of two hours on eight cores is
57,600 CPU-s, so it is missed even at one pair with critical charge, and
the miss stands on ``signoff/pending`` as ``goal:library_two_hours``.

14.2 Grid proof
---------------

The grid proof of LET_TH and width follows that of critical charge
(section 4), with the bounds of the generated sign-off: 2% or the LET that
deposits 0.1 fC for LET_TH, and 5% or 2 ps for the width. Every check is a
direct run of the characterisation's own threshold and width decks at a
point off the grid. The check points are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Check
     - Points
     - Values compared
   * - LET_TH lines
     - midpoint of every interval of the LET_TH grid (C_L, VDD and TEMP in thirds), on the lines through the nominal point (2 fF, 1.20 V, 25 °C) and through the four VDD and TEMP corners at 2 fF, every table
     - LET_TH
   * - LET_TH centres
     - centre of every cell of the LET_TH grid, at S_T = S_L = 1
     - LET_TH
   * - width lines
     - midpoint of every interval of the width grid on the same five lines, every table
     - the width at every ν node whose LET is at most 80
   * - ν lines
     - the nominal point and the four corners, every table
     - the width at the midpoint of every ν interval whose LET is at most 80
   * - width centres
     - centre of every cell of the width grid, at S_T = S_L = 1
     - the width at the midpoint of every ν interval whose LET is at most 80

A served pair runs the lines and ν lines of the table above on its own C_L
grid (section 4), with direct LET_TH and widths at the real multiplier, and
has no centre checks.

The width is read from the library at the absolute LET of the direct run
(ν times the direct LET_TH), so an error of the interpolated LET_TH shows in
the width, which is steep next to threshold. A check past half its bound
splits every interval that it tests into thirds, at most twice, as for
critical charge. A width check that misses, but whose rows read at the
direct ν would not, is charged to the LET_TH grid, whose intervals around
the point are split instead. A split of the width grid adds the same points
to the LET_TH grid and to critical charge, which shares the width grid. A
ν split adds its nodes for the whole cell. A cell with a check still past
half its bound after that keeps its critical charge, loses its LET_TH and
width in ``build/lib/``, and stands on ``signoff/pending`` with its worst
ratio. ``build/proof/generated_proof.csv`` and
``generated_proof_points.csv`` hold the summary and every check of the last
round.

The proof of the 1 × 1 tables of all seven cells, in the first run named in
section 14.1, is listed in the following table. Every cell was proved in its first
round, without a split. No check compared a mark, because no LET_TH of the
1 × 1 tables is ``no_set`` or ``below_range``.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 27 27

   * - Cell
     - LET_TH checks
     - Width checks
     - Worst ratio (LET_TH, width)
     - Worst LET_TH at
     - Worst width at
   * - sg13g2_inv_1
     - 306
     - 4,274
     - 0.040, 0.348
     - A=0, centre 7.5 fF 0.825 V -7.5 °C
     - A=1, centre 1 fF 1.15 V -7.5 °C, ν 1.25
   * - sg13g2_nand2_1
     - 612
     - 8,509
     - 0.034, 0.389
     - A=1 B=1, centre 3.5 fF 1.05 V 14.2 °C
     - A=1 B=1, centre 1 fF 1.15 V -7.5 °C, ν 1.25
   * - sg13g2_nor2_2
     - 612
     - 8,002
     - 0.043, 0.311
     - A=1 B=0, VDD line 2 fF 1.05 V -40 °C
     - A=1 B=0, centre 3.5 fF 1.15 V 75 °C, ν 1.19
   * - sg13g2_a21oi_1
     - 1,224
     - 17,176
     - 0.041, 0.498
     - A1=0 A2=0 B1=1, centre 7.5 fF 0.825 V -29.2 °C
     - A1=1 A2=1 B1=0, centre 1 fF 0.825 V 75 °C, ν 1.55
   * - sg13g2_mux2_1
     - 1,224
     - 16,988
     - 0.043, 0.307
     - A0=0 A1=0 S=0, centre 1 fF 1.05 V -7.5 °C
     - A0=1 A1=0 S=1, centre 1 fF 1.15 V -7.5 °C, ν 1.25
   * - sg13g2_xnor2_1
     - 612
     - 8,690
     - 0.035, 0.423
     - A=0 B=1, centre 3.5 fF 1.15 V -7.5 °C
     - A=1 B=0, centre 1 fF 1.15 V 75 °C, ν 1.19
   * - sg13g2_buf_4
     - 306
     - 3,726
     - 0.058, 0.207
     - A=0, centre 7.5 fF 1.15 V -29.2 °C
     - A=0, C_L line 1 fF 0.80 V -40 °C, ν 1.02

Of the 67,365 width checks, 355 lay above a quarter of the bound and 18
above 0.4, all at grid-cell centres and at ν from 1.19 to 1.65, where the
width bends from its square-root rise onto the plateau. The worst, 0.498 of
the bound (sg13g2_a21oi_1, A1=1 A2=1 B1=0, 125.7 ps against 122.7 ps
direct), lies just under the half bound at which an interval is split. The
worst width check on a line was 0.343 (TEMP), and on a ν line 0.235. No
LET_TH check exceeded 0.058 of its bound, so the LET_TH grid with thirds in
TEMP holds LET_TH within about 0.12%, and no width miss next to threshold
was charged to it.

The 2 × 1 tables were proved by the run named in section 14.1, on lines
alone. Every cell was again proved in its first round without a split, and
the worst ratios of its 2 × 1 checks are listed in the following table. The
summary of both pairs is kept in ``doc/figures/generated_proof.csv``.

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 36

   * - Cell
     - Worst ratio (LET_TH, width)
     - Worst LET_TH at
     - Worst width at
   * - sg13g2_inv_1
     - 0.034, 0.208
     - A=1, VDD line 2 fF 1.05 V -40 °C
     - A=1, VDD line 2 fF 1.05 V -40 °C, ν 1.28
   * - sg13g2_nand2_1
     - 0.032, 0.220
     - A=1 B=1, TEMP line 2 fF 1.20 V -29.2 °C
     - A=1 B=1, VDD line 2 fF 1.05 V -40 °C, ν 1.28
   * - sg13g2_nor2_2
     - 0.035, 0.210
     - A=1 B=0, VDD line 2 fF 1.05 V -40 °C
     - A=1 B=0, TEMP line 2 fF 0.80 V 75 °C, ν 1.4
   * - sg13g2_a21oi_1
     - 0.036, 0.300
     - A1=1 A2=1 B1=1, VDD line 2 fF 1.05 V -40 °C
     - A1=1 A2=1 B1=0, TEMP line 2 fF 0.80 V 75 °C, ν 1.6
   * - sg13g2_mux2_1
     - 0.032, 0.167
     - A0=0 A1=1 S=0, VDD line 2 fF 1.15 V -40 °C
     - A0=1 A1=0 S=1, TEMP line 2 fF 0.80 V 75 °C, ν 1.5
   * - sg13g2_xnor2_1
     - 0.038, 0.305
     - A=0 B=1, VDD line 2 fF 1.15 V -40 °C
     - A=1 B=0, TEMP line 2 fF 0.80 V 75 °C, ν 1.4
   * - sg13g2_buf_4
     - 0.113, 0.104
     - A=1, VDD line 2 fF 1.15 V -40 °C
     - A=0, VDD line 2 fF 1.15 V -40 °C, ν 1.22

The 1 × 2 tables and the pair they serve, 2 × 4, were proved by the run at
commit 5a7c63a named in section 14.1, on lines alone, with the 2 × 4 checks
run at the real multiplier. The worst ratio of each cell at each pair is
listed in the following table, and the run's summary is kept in
``doc/figures/generated_proof_1x2.csv``.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Cell
     - 1 × 2 LET_TH
     - 1 × 2 width
     - 2 × 4 LET_TH
     - 2 × 4 width
   * - sg13g2_inv_1
     - 0.035
     - 0.309
     - 0.024
     - 0.249
   * - sg13g2_nand2_1
     - 0.031
     - 0.427
     - 0.027
     - 0.418
   * - sg13g2_nor2_2
     - 0.030
     - 0.236
     - 0.037
     - 0.238
   * - sg13g2_a21oi_1
     - 0.035
     - 0.499
     - 0.028
     - 0.468
   * - sg13g2_mux2_1
     - 0.027
     - 0.281
     - 0.109
     - 0.260
   * - sg13g2_xnor2_1
     - 0.032
     - 0.414
     - 0.026
     - 0.523
   * - sg13g2_buf_4
     - 0.037
     - 0.163
     - 0.043
     - 0.156

Six cells were proved without a split. sg13g2_xnor2_1 missed at 2 × 4, with
the width of A=0 B=0 on the TEMP line at 2 fF, 0.80 V and 75 °C, ν 1.6
(157.23 ps against 153.22 ps direct, 0.523 of the bound). The check asks for
a split of the width grid's TEMP interval from 25 to 125 °C, and a width
split adds critical-charge points beside it, which a run of the generated
metric alone does not have, so the run left the LET_TH and width of
sg13g2_xnor2_1 out of ``build/lib/`` and kept its critical charge. Of the
69,707 width checks, 125 lay above a quarter of the bound and 11 above 0.4.
The six worst all lie at that point of the TEMP line (0.80 V, 75 °C, ν 1.5
to 1.6), where the library reads the width 2.1% to 2.6% above the direct
run at both pairs, the same place as four of the worst 2 × 1 checks of the
table above. The miss stands on ``signoff/pending`` under
``scope:generated_width_grid_proof``.

14.3 Worst cases for hardening
------------------------------

The chip runs from 0.80 to 1.00 V, so its cells are ranked over that range
for hardening, at S_T = S_L = 1 and C_L = 2 fF, by ``wavestrike findings``
at commit 7e0210e (its working tree held edits to the documents only) on
``build/lib/`` as it stood after the runs of section 14.1 and a
critical-charge run at 1 × 1 (``wavestrike characterise --metrics qcrit
--sizes 1x1``, 5,260 CPU-s with its proof, which again proved every cell
without a split and with the worst ratios of section 4). Each cell's worst
case is taken over every vector, every supply of the grid from 0.80 to
1.00 V and every temperature: the least Q_CRIT (opposing strike), the least
LET_TH, and the widest pulse at LET 10 and at LET 40, read from each row of
the width grid at that absolute LET. The rankings are listed in the
following table and kept in ``doc/figures/hardening_ranking.csv``. Every
worst case lies at 0.80 V and -40 °C.

.. list-table::
   :header-rows: 1
   :widths: 6 19 17 17 21 20

   * - Place
     - Least Q_CRIT (fC)
     - Least LET_TH (MeV cm²/mg)
     - Widest at LET 10 (ps)
     - Widest at LET 40 (ps)
     - Vector of the worst case
   * - 1
     - a21oi_1, 5.508
     - a21oi_1, 0.5329
     - a21oi_1, 4,101.6
     - a21oi_1, 16,845.1
     - A1=0 A2=1 B1=0 in all four
   * - 2
     - xnor2_1, 5.588
     - xnor2_1, 0.5408
     - xnor2_1, 4,060.9
     - xnor2_1, 16,808.1
     - A=0 B=0 in all four
   * - 3
     - nand2_1, 5.725
     - nand2_1, 0.5553
     - nand2_1, 3,831.4
     - nand2_1, 15,765.1
     - A=1 B=1 in all four
   * - 4
     - inv_1, 6.897
     - inv_1, 0.6716
     - nor2_2, 2,033.3
     - nor2_2, 8,411.5
     - inv_1 A=0, nor2_2 A=0 B=0
   * - 5
     - mux2_1, 7.380
     - mux2_1, 0.7181
     - inv_1, 1,790.9
     - inv_1, 7,344.3
     - mux2_1 A0=1 A1=1 S=0, inv_1 A=0
   * - 6
     - nor2_2, 8.110
     - nor2_2, 0.7875
     - mux2_1, 1,774.8
     - mux2_1, 7,329.5
     - nor2_2 A=0 B=0, mux2_1 A0=0 A1=1 S=1
   * - 7
     - buf_4, 23.441
     - buf_4, 2.2934
     - buf_4, 410.9
     - buf_4, 1,799.9
     - A=1 in all four

Q_CRIT and LET_TH rank the seven cells alike, with the same vector for each.
The widths disagree with both in three places, listed in
``doc/figures/hardening_disagreement.csv``: sg13g2_nor2_2 moves from sixth
to fourth, and sg13g2_inv_1 and sg13g2_mux2_1 move down one place each, at
both LETs. nor2_2 needs more charge to upset, but at A=0 B=0 its high output
is restored through two PMOS in series, and on the plateau a pulse lasts
about the collected charge over the restoring current (section 12), so once
it is struck its pulse is longer than those of inv_1 and mux2_1. The widest
pulse of mux2_1 comes from another vector (A0=0 A1=1 S=1) than its least
Q_CRIT. The three weakest cells are the same by every measure: a21oi_1,
xnor2_1 and nand2_1, each at the vector whose output is restored through a
series stack, with pulses of about 4 ns at LET 10 and 16 to 17 ns at LET 40,
and buf_4 is the most robust, with about three times the Q_CRIT and
LET_TH of the next cell and about a quarter of its pulse width.

14.4 Library sign-off
---------------------

``signoff/library.toml`` plays back critical charge, LET_TH and width at
all nine size pairs, every cell and vector, at the five corners of section
8, so the four served pairs are played back against direct runs at their
real multiplier. The generated rows are those of the sample's sign-off
(``signoff/generated.limits.toml``, 3.3 fF, ν from 1.02 to 3 and LET 70),
and both benches name the nine pairs, so a library that lacks one fails. It
was not run in this step. The ``build/lib/`` of the run at commit 07bdc91
(section 10) held critical charge at the five measured pairs, serving the
other four, and LET_TH and width at 1 × 1 and 2 × 1. The generated tables
were written at commit 07ca5ee in format 4, which the reader of format 5
refuses. Format 5 only adds the ``serve`` lines, so the format line alone
of the seven files was rewritten to 5 by an edit outside wavestrike, and the
run at 07bdc91 then kept their tables as they stood.

That build folder did not outlast its checkout. In a fresh checkout on
2026-12-21 the critical-charge library was built again from an empty cache
(section 10), and LET_TH and width at 1 × 2 with 2 × 4 were built beside it
and proved for six cells (sections 14.1 and 14.2). No build folder has yet
held LET_TH and width at all five measured pairs, so the sign-off has not
run. The only direct runs of the generated library so far are those of its
grid proof (section 14.2). The sign-off stands on ``signoff/pending`` as
``scope:library_signoff``.


15 Propagated pulse width
=========================

15.1 Method
-----------

A pulse that reaches a cell's input is carried to its output only where a
side vector lets the pin move the output. ``wavestrike characterise --metrics
propagated`` finds these arcs from operating points of every input vector at
1.20 V and 25 °C and at 0.80 V and -40 °C (``decks/propagated.sp``). A pin
and side vector form an arc when the output's state differs between the
pin's two levels, and each arc is run with a positive input pulse (resting at
0) and a negative one (resting at VDD). The sample's six arcs are pin A of
sg13g2_inv_1 and pins A (with B = 1) and B (with A = 1) of sg13g2_nand2_1,
each in both polarities.

The pulse is an ideal PWL source at the pin with the slope 0.8 · VDD / t_edge
on both edges and its width T_IN between the two VDD/2 crossings. A pulse
shorter than 1.25 · t_edge turns back below the rail. The load is C_OUT
alone, at S_T = 1, because a row at S_T and C_OUT is the row at 1 and
C_OUT / S_T. Each row (arc, C_OUT, VDD, TEMP, t_edge) is run in one ngspice
session as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Step
     - Rule
   * - operating point
     - the output's resting state, which must agree with the sensitisation
   * - T_TH
     - bisection in log T_IN from 1 ps to 5 ns, the upper end run first, 14 halvings (final bracket ratio 1.0005); the upper end of the bracket is tabulated, and a row that filters 5 ns is ``filtered``
   * - each run
     - ends once the input is over and the output is back within 10 % of VDD of its rail; a run not back by the input's end plus 0.5 ns is run once more at twice that, and then fails its deck; 1 ps steps
   * - widths
     - at T_IN = μ · T_TH for the common nodes μ = 1.01, 1.02, 1.04, 1.06, 1.1, 1.15, 1.2, 1.25, 1.35, 1.45, 1.6, 1.8, 2, ... up to 500, until the first node that has settled: the input reaches its rail, the output swings 98 % of VDD or more with a full swing at the node before too, and the swing and edge moved by 1 % or less from it
   * - T_90
     - the least T_IN whose output swings 90 % of VDD, bisected in log T_IN between the last node below a full swing (or T_TH) and the first node above it, 8 halvings (final bracket ratio below 1.0008 for adjacent nodes); its upper end is tabulated with its T_OUT, swing and edge
   * - tail
     - T_OUT - T_IN, the swing and the edge of that last node hold for any T_IN up to 5 ns
   * - output
     - T_OUT between the output's VDD/2 crossings, the swing (furthest excursion from the resting rail over VDD), and the equivalent edge: the mean of both 10 % to 90 % times where the swing reaches 90 %, else 0.4 · T_OUT / (swing - 0.5), the edge of the input pulse with the same width and peak

The tables are written into ``CELL.set`` (format 7) as ``pass_threshold``
blocks (T_TH over C_OUT, VDD, TEMP and t_edge) and ``propagated`` blocks (T_OUT,
swing and edge of every row at its nodes, ``tail`` where the last node settled,
and a ``full`` line with μ, T_OUT, swing and edge at T_90). The file's
``interpolant`` line names the query rule, ``area_aligned`` (section 15.3),
and its ``band`` line the μ below which the library answers no query
(1.1 on the sample).

A query turns the T_TH of each corner into the input's area beyond VDD/2 at
the corner's own edge, interpolates that area by monotone cubics along VDD and
TEMP and linearly along C_OUT and t_edge, and turns it back into T_TH at the
query's edge. Below T_TH the answer is ``filtered``. T_90 is interpolated the
same way, with the input's area beyond 60 % of VDD. Each corner row is then
read at the T_IN whose area beyond VDD/2 lies at the same share of the way
from the row's T_TH to its T_90 as the query's does, and beyond T_90 at the
same ratio to the area at T_90. Every corner row therefore reaches its own
full swing where the query's T_90 lies, and the equivalent edge changes its
rule there. T_OUT and the swing are weighted with t_edge in its square root,
and T_OUT is scaled by T_IN over the weighted row inputs, so that it is 0 at
T_TH and keeps T_OUT - T_IN on the tail. Within a row T_OUT is interpolated in
sqrt(μ - 1) up to μ = 1.5 and linearly above, and the swing linearly, both
through the T_90 point. The full-swing edge is read where each row answers
and weighted in the square of t_edge. From T_90 to the next node it falls as
the square root of μ - μ_90, because the 90 % crossings part from the peak
that way. Below T_90 the edge is the partial-swing edge of the weighted T_OUT
and swing.

15.2 Sample figures
-------------------

The sample's grid is C_OUT of 3 and 6 fF, t_edge of 40 and 120 ps, and the
full VDD and TEMP grid, 504 rows. At commit a863596, ``wavestrike
characterise --sample --jobs 6``, pinned to six cores while a CI run held
the other two, ran the 36 propagation decks in 218.9 s of wall time and
1,209.3 s of CPU (19,176 transients, 8,592 points with the T_TH rows, the
T_90 and the knee points, 7.11 points per CPU-second). The T_90 bisections
add 4,032 transients and the knees 504 to the 14,640 of the deck without
them (commit 2f10a8a). T_TH at C_OUT 3 fF and t_edge 40 ps at the chip's
corner (0.80 V, -40 °C) and at nominal (1.20 V, 25 °C) is listed in the
following table, as read from the tables of that run.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 12

   * - Cell
     - Pin
     - Side
     - Input
     - T_TH, ps (0.80 V, -40 °C / 1.20 V, 25 °C)
     - Ratio
   * - sg13g2_inv_1
     - A
     - \-
     - positive
     - 73.52 / 36.77
     - 2.00
   * - sg13g2_inv_1
     - A
     - \-
     - negative
     - 70.93 / 38.15
     - 1.86
   * - sg13g2_nand2_1
     - A
     - B = 1
     - positive
     - 128.10 / 49.53
     - 2.59
   * - sg13g2_nand2_1
     - A
     - B = 1
     - negative
     - 77.45 / 41.50
     - 1.87
   * - sg13g2_nand2_1
     - B
     - A = 1
     - positive
     - 138.12 / 51.58
     - 2.68
   * - sg13g2_nand2_1
     - B
     - A = 1
     - negative
     - 89.21 / 47.02
     - 1.90

A positive pulse at a NAND input pulls the output low through the series
n-channel stack, so at 0.80 V it needs about 50 ps more than a negative one.
The least T_TH of the sample is 35.84 ps (inv_1, positive, 3 fF, 1.20 V,
125 °C, 40 ps), and the widest output pulse among the nodes is 587.6 ps
(nand2_1).

15.3 Query rule
---------------

T_TH rises steeply with t_edge, because a slow pulse spends part of its width
on its ramps, and a linear rule between the sample's edges of 40 and 120 ps
is far off. ``bench/propagated_rules.py`` compares four query rules of the
sample's tables against direct runs at 16 seeded points inside the sample's
grid, off its C_OUT and t_edge nodes and off the locked points, for the six
arcs, at μ = 1.15, 1.3, 1.6 and 2.5 of each row's own T_TH. Edge points whose
direct swing lies within 0.03 of 90 % are left out of its edge figure
(section 15.4). Its run at commit aafe3be (seed 20261221) is listed in the
following table as the worst ratio to the bound of 5 % or 2 ps and the
misses (``doc/figures/propagated_rules.csv``).

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 14 14 14

   * - Rule
     - T_TH, rows read at, weights
     - T_TH (96)
     - T_OUT (384)
     - Edge (364)
     - Misses
   * - ``linear``
     - multilinear, same μ, linear
     - 1.04
     - 2.27
     - 8.98
     - 104
   * - ``sqrt``
     - linear in sqrt(t_edge), same μ, sqrt(t_edge)
     - 0.75
     - 2.64
     - 15.66
     - 152
   * - ``area``
     - area multilinear, same area share, linear
     - 0.36
     - 1.72
     - 1.41
     - 31
   * - ``area_cubic``
     - area by cubics in VDD and TEMP, same area share, sqrt(t_edge)
     - 0.32
     - 0.98
     - 1.64
     - 17

The threshold pulse's area beyond VDD/2 varies far less with t_edge than its
width does, which is why both area rules hold T_TH with room. ``area_cubic``
was chosen at that run for its T_TH and T_OUT, which held the bound at every
seeded point. Of its 17 edge misses, 16 were partial swings at μ = 1.15, where
0.4 · T_OUT / (swing - 0.5) moves by about 6 % for an error of 0.005 in the
swing. The review of section 14 of the design review proposed to read the
swing where the rows' inputs add up to T_IN. On the working tree of commit
b72d4b2 with that change, this bench gave 124 edge misses instead of 18, so
it was not taken.

Where a row crosses 90 % swing the equivalent edge jumps by a third to a half
between its two rules (section 15.4), and ``area_cubic`` placed that jump in
each corner row at its own μ, so a query between rows read some rows full
and some partial. The rows therefore carry T_90 and a knee at 1.04 · T_90
(section 15.1), and ``area_aligned`` reads every corner row at the same share
of the way from its T_TH to its T_90. T_90 is interpolated as the input's
area beyond 60 % of VDD. That level was chosen by interpolating T_90 at
t_edge of 60, 80 and 100 ps from the 40 and 120 ps runs of 60 rows at ten
conditions drawn with seed 1 (six arcs each), where the level 0.6 left -0.39
to +0.43 % and the level 0.5 -1.04 to +0.27 %. The knee and the square-root
form of the edge up to it were chosen on 120 rows of the same conditions at
t_edge 60 and 100 ps, run at T_IN from 1.0025 to 1.07 times T_90. Without the
knee the edge read up to 9.1 % high there, and with it -1.8 to +2.6 %. The
study was first run with scripts outside the repository and is repeated by
``bench/propagated_full_swing.py``, whose run at commit a863596 gave the
figures above. Before that study the T_90 error
of ``area_aligned_half`` had been decomposed along C_OUT and t_edge at the
cold_high corner (1.15 V, -10 °C, 4.5 fF, 70 ps), a locked point, where the
t_edge interval gave most of a -1.06 % error. The review of section 15 of
the design review found that the level 0.6 interpolates T_90 between the
library's t_edge nodes of 120, 400 and 1,000 ps 2 to 6 % high, where 0.5
stays within 1 %, so the level is a choice for the sample's grid only.

The bench's run at commit a863596 (seed 20261222, μ = 1.12, 1.15, 1.25,
1.3, 1.35, 1.6 and 2.5) is listed in the following table
(``doc/figures/propagated_rules.csv``). The edge is scored apart where the
direct swing lies within 0.03 of 90 %. This seed scored the candidates while
they were chosen, so it is not held out.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 17 17 13

   * - Rule
     - T_TH (96)
     - T_OUT (672)
     - Edge (624), misses
     - Edge near 90 % (48), misses
     - T_90 (96)
   * - ``area_cubic``
     - 0.30
     - 0.95
     - 1.71, 27
     - 6.38, 8
     - \-
   * - ``area_aligned_half``
     - 0.30
     - 0.91
     - 1.69, 17
     - 6.62, 3
     - 0.15
   * - ``area_aligned``
     - 0.30
     - 0.98
     - 1.49, 13
     - 6.62, 2
     - 0.13

Seed 7 chose nothing. The review of section 15 first ran it on the rule
without the knee, and the knee was chosen on the seed 1 rows above. Its run
at commit a48ba16, with the code of a863596, is listed in the following
table (``doc/figures/propagated_rules_seed7.csv``).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 17 17 13

   * - Rule
     - T_TH (96)
     - T_OUT (672)
     - Edge (609), misses
     - Edge near 90 % (63), misses
     - T_90 (96)
   * - ``area_cubic``
     - 0.34
     - 0.90
     - 2.14, 43
     - 6.24, 10
     - \-
   * - ``area_aligned_half``
     - 0.34
     - 0.89
     - 2.03, 33
     - 7.80, 9
     - 0.21
   * - ``area_aligned``
     - 0.34
     - 0.90
     - 1.71, 21
     - 7.82, 6
     - 0.11

``area_aligned`` has the fewest edge misses at both seeds and holds T_TH,
T_OUT and T_90 everywhere. Most of its remaining misses away from 90 % are
partial swings at μ = 1.12, just above the band (9 of 13 at seed 20261222),
where the swing reads high because the cubic T_TH reads low in most rows.
Near 90 % a miss needs only the library's T_90 to fall on the other side of
T_IN, and T_90 is interpolated within -0.4 to +0.7 % (the review's figure at
the bench's rows).

The query rules were first compared on the locked points themselves, in runs
of ``signoff/propagated_sample.toml`` at commit 196fbf8 with the ``area``
rule and variants of it, before this bench existed, and ``area_aligned`` was
run on them in this change before the knee was added. Those points are
therefore not unseen for the propagation model, and the figures of
section 15.4 are a measurement of the chosen rule, not a held-out score.

15.4 Playback
-------------

``wavestrike playback propagated`` is the propagated-width bench. Like the
other benches it includes signoff's header and netlist, shares no code with
characterisation other than the library reader, finds the sensitising side
vectors from its own operating points, and requires a table for every pin,
side vector and polarity. At each corner it bisects T_TH directly and
simulates T_OUT and the equivalent edge at μ = 1.03, 1.08 and 1.3 of its own
T_TH and at T_IN of 170, 420 and 1,300 ps, at C_OUT 4.5 fF and t_edge 70 ps,
as ``signoff/propagated.limits.toml`` locks them. Every figure is scored
against 5 % or 2 ps, a filtered value against a width scores 10, and every
point is written to ``propagated_playback.csv``.

``signoff run signoff/propagated_sample.toml`` at commit a863596, on
``build/sample/`` built by it, passed the rows of
critical charge and generated width, ``pass_threshold_error`` (worst 0.36)
and ``propagated_width_error`` (worst 0.56), and caught the planted polarity
fault (section 15.6). It failed ``output_edge_error`` with 1 of 372 values
outside. The 386 values whose T_IN lies below 1.1 times the library's own
T_TH were printed as band points and not scored. The worst ratio of each
corner is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - T_TH
     - T_OUT
     - Edge
   * - centre_0p825_75
     - 0.16
     - 0.31
     - 0.58
   * - centre_0p825_m7p5
     - 0.09
     - 0.54
     - 0.50
   * - centre_0p875_75
     - 0.26
     - 0.30
     - 0.59
   * - centre_0p875_m7p5
     - 0.16
     - 0.26
     - 0.54
   * - centre_0p925_75
     - 0.32
     - 0.16
     - 0.48
   * - centre_0p925_m7p5
     - 0.26
     - 0.28
     - 0.57
   * - centre_0p975_75
     - 0.35
     - 0.26
     - 0.53
   * - centre_0p975_m7p5
     - 0.35
     - 0.23
     - 0.48
   * - centre_1p05_75
     - 0.29
     - 0.52
     - 0.51
   * - centre_1p05_m7p5
     - 0.36
     - 0.33
     - 0.64
   * - centre_1p15_75
     - 0.21
     - 0.56
     - 0.41
   * - centre_1p15_m7p5
     - 0.34
     - 0.50
     - 0.46
   * - cold_high
     - 0.33
     - 0.50
     - 0.46
   * - edge
     - 0.28
     - 0.56
     - 0.46
   * - hot_low
     - 0.19
     - 0.41
     - 0.60
   * - warm_mid
     - 0.32
     - 0.17
     - 5.18

The one miss is sg13g2_inv_1 pin A with a positive input at warm_mid
(0.925 V, 60 °C), μ = 1.3, T_IN 105.227 ps. The direct run swings 0.8993, a
partial swing with an edge of 101.0 ps. The library's T_90 there is
105.218 ps, 0.06 % below the direct 105.281 ps (the review of section 15 of
the design review, bisected finely), so it reads a full swing with an edge of
74.9 ps. The locked point lies 0.05 % below the direct T_90, where the locked
definition of the edge jumps by a third. It can pass only where the library's
T_90 errs by less than 0.05 %, about a tenth of the -0.4 to +0.7 % within
which it is interpolated on this grid. The propagation tables therefore stay
out of the written sample, and ``signoff/sample.toml`` does not play them
back. The miss stands on ``signoff/pending`` by arc and corner.

The band is read from the same run by ``bench/propagated_band.py``, which
scores each band point against the library with its band removed. Its worst
ratios at commit a863596 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 16 15 15 15 15

   * - Cell
     - Point
     - T_OUT worst
     - T_OUT misses
     - Edge worst
     - Edge misses
   * - sg13g2_inv_1
     - μ = 1.03
     - 3.06
     - 23 of 32
     - 4.81
     - 31 of 32
   * - sg13g2_inv_1
     - μ = 1.08
     - 1.19
     - 4 of 32
     - 2.53
     - 26 of 32
   * - sg13g2_nand2_1
     - μ = 1.03
     - 2.84
     - 18 of 64
     - 7.00
     - 50 of 64
   * - sg13g2_nand2_1
     - μ = 1.08
     - 1.43
     - 4 of 64
     - 1.89
     - 22 of 64

One nand2_1 point at T_IN 170 ps (centre_0p825_m7p5) also lies in the band by
the library's T_TH and would pass (0.68 and 0.03). At commit aafe3be, with
``area_cubic`` and no band, the same sign-off failed T_OUT at 59 of 569
values and the edge at 148 of 564, 8 of them above μ = 1.1 and all with a
direct swing between 0.888 and 0.928.

``bench/propagated_axes.py sg13g2_nand2_1 A B=1 positive 1.15 75 1.3`` at
commit da9ed05, with the ``area`` rule, ran that arc on and off the C_OUT
and t_edge nodes. At the nodes T_TH read 1.0 to 1.45 % high, which comes
from the VDD and TEMP intervals, and T_OUT 2 % low. At t_edge 70 ps T_OUT read
5.2 % low at 3 fF and 5.3 % at 4.5 fF, so the t_edge interval added about
3 %. These two findings led to the cubics along VDD and TEMP and the square
root of t_edge in the weights of ``area_cubic``.

15.5 Independent checks
-----------------------

``tests/test_propagated_ngspice.py`` renders the project's propagation deck
around an ideal inverting element (12 ps and 4 ps delays, a 32 ps output
fall and a 56 ps output rise) and compares T_TH, T_OUT and both output edges
with the hand calculation within 1 ps, for both input polarities. With the
delays swapped the hand values move by more than 1 ps at every node. The
same file runs one row of inv_1 at m = 1, 2 and 4 with 4.5, 9 and 18 fF,
which gives the same T_TH (41.6104 ps) and T_OUT. For the ideal element T_90
is the first delay less the second plus 1.125 times the first output edge,
and the deck's T_90 matches that within 0.2 ps in both polarities (44.03
against 44.0 ps and 55.10 against 55.0 ps), with its knee at 1.04 · T_90.
The partial-swing edge is computed by hand in
``tests/test_propagated_tables.py`` and ``tests/test_playback_propagated.py``,
and the T_90 cubics are compared with scipy's PchipInterpolator in
``tests/test_propagated_full.py``.

15.6 Polarity fault
-------------------

``tests/faults/propagation_polarity_swapped.patch`` makes the model writer
swap the positive- and negative-input tables (T_TH and width rows) of every
pin and side vector, keeping their headers, so a positive pulse at nand2_1
pin A (B = 1) gets the T_TH of a negative one (77.45 ps against 128.10 ps at
0.80 V and -40 °C). ``signoff/propagated_sample.toml`` plants it and rebuilds
sg13g2_nand2_1 alone from the cache with only the propagated metric. At
commit a863596 it turned ``propagated_width_error`` from passing to failing
(faults 1 of 1). ``tests/test_fault_patches.py`` checks on a copy that the
patch swaps the values and keeps the output polarity of each table. The
fault is not in ``signoff/sample.toml``, because the rows it tests are not.


16 Not built yet
================

LET_TH and generated width of all five measured size pairs in one library,
with the grid proof of 4 × 1 and 1 × 4 and of the pairs they serve and a
split for sg13g2_xnor2_1 at 2 × 4 (section 14.2), the
library's sign-off with both metrics, the sign-off of propagated pulse width
on the sample and its library (section 15.4), the additive models and their
LUT files, the regressors and the path study are not built yet. Each stands
as a row of ``signoff/pending`` with its reason, and CI prints that list.
The list also holds the goal of the first-release library within two hours
on eight cores, which is missed (section 14.1). The critical-charge library
within one hour on eight cores (section 10) and CI within 60 minutes on two
cores (section 11) are met.
