Transistor sizing
=================

This page holds two studies. The first sizes the trees and latches of every PFAL cell for the least
energy that keeps the cell's stated frequency, on the netlists that ``signoff extract`` writes. The
second is the earlier schematic study of pfal_buf, which chose the widths the library was first
drawn with.

Energy sizing of the PFAL cells
-------------------------------

The rule
~~~~~~~~

A PFAL cell's trees set most of its energy and its speed (architecture, section 1.5). Each PFAL cell
therefore takes the size of least net energy per evaluation that loses no data at its stated
frequency, at tt and at ss, as a gate and as a six-stage chain, with the stated wire load of 4 fF
on every output rail (architecture, section 5). The stated frequency is 500 MHz for pfal_buf and
200 MHz for pfal_xor2 and pfal_maj3, and no size may lower it. Where the first-drawn size cannot
keep it at 4 fF, the cell gets wider. dcdb_xor2 is not sized this way and keeps its 1.05 um trees.

The stated frequencies hold at tt and ss only. With a PCK peak of 1.08 V the cells are slower
cold than at 125 C, and a slow die at 1.08 V and 25 C loses data at these frequencies
(``doc/operating_range.rst``). The sweep below judges tt and ss alone, so its picks carry the same
condition.

The sizes
~~~~~~~~~

A size gives the width of the tree, the latch NMOS and the latch PMOS. A tapered tree also gives
the width of its level at PCK, which the generators take as ``first_width``. These are the devices
of each level in ``cells/``:

=========  ======================================  ====================
cell       level at PCK                            rest of the tree
=========  ======================================  ====================
pfal_buf   MF, MFB                                 none
pfal_xor2  MA, MAB                                 MF1, MF2, MFB1, MFB2
pfal_maj3  MF1, MF2, MF4, MFB1, MFB2, MFB4         MF3, MF5, MFB3, MFB5
=========  ======================================  ====================

The sweep takes the sizes below, listed in ``SIZES`` of ``herecov/sim/cell_sizing.py``. Every
tree runs from the least contacted width of 0.30 um up to the first-drawn width, and each tapered pair is given
as the level at PCK and then the rest of the tree.

=========  ===================================  =================================================  ====================================
cell       uniform trees (um)                   latch NMOS / PMOS (um)                             tapered trees (um)
=========  ===================================  =================================================  ====================================
pfal_buf   0.30, 0.40, 0.50                     0.30 / 0.50 and 0.30 / 0.30, and 0.40 / 0.50        none
                                                with the 0.50 tree
pfal_xor2  0.30, 0.40, 0.50, 0.70, 0.90, 1.05   0.30 / 0.50, and 0.30 / 0.30 with the 0.50 and     0.70 and 0.40, 0.50 and 0.30,
                                                0.70 trees, and 0.40 / 0.50 with the 0.50 tree      0.40 and 0.70, 0.30 and 0.50
pfal_maj3  0.30, 0.40, 0.50, 0.70, 0.90, 1.15   0.30 / 0.30, and 0.30 / 0.50 with the 0.50 and     the same four pairs
                                                0.70 trees, and 0.40 / 0.30 with the 0.50 tree
=========  ===================================  =================================================  ====================================

The tapered trees run with the first-drawn latch, 0.30 / 0.50 um in pfal_xor2 and
0.30 / 0.30 um in pfal_maj3. The wider sizes in ``WIDER`` run only for a cell of which no listed
size keeps its stated frequency, and the choice table marks a pick among them. For pfal_buf they
are a latch PMOS of 0.80 um with trees of 0.30 to 0.70 um, 0.90 um with trees of 0.40 and 0.50 um,
and trees of 0.60, 0.70, 0.90 and 1.15 um with the 0.50 um PMOS. The drawer takes trees up to
1.15 um and a latch PMOS up to 0.91 um. For pfal_xor2 they are 1.15 um trees and a 0.80 um latch
PMOS with the first-drawn trees. pfal_maj3 has none, since its first-drawn trees are already the
widest the drawer takes.

The cell's generator draws each size, and the sweep writes the cell's schematic from ``cells/``
with the same widths. ``signoff extract`` then matches the two and extracts the size with the
settings of the library's configuration for that cell. The sweep also checks that the netlist holds
the schematic's devices between the same ports at the same widths, with parallel fingers summed
and the wire resistance of pfal_maj3 read through.

The runs
~~~~~~~~

Every size runs in the two benches of the library, with the size's netlist in place of its cell's.

=================================  ==========  ==========================  ===============  ==============================================
bench                              corners     PCK frequency               wire per rail    figure
=================================  ==========  ==========================  ===============  ==============================================
energy bench                       tt          100 MHz                     1 fF             net energy per evaluation and recovered share
pipeline bench, gate and chain     tt and ss   100 MHz up to 1 GHz         4 fF             highest working frequency
energy bench, pick and first      tt          100 MHz                     4 fF             net energy per evaluation
=================================  ==========  ==========================  ===============  ==============================================

The energy bench is the one of ``doc/energy.rst``, with VDC at 0.25 V, each stage's n-well
junction and a quarter of the pipeline bench's time step. A cycle of its power clock is one
evaluation of the cell. The recovered share is the recovered energy over the delivered energy.

The pipeline bench climbs 100, 200, 300, 400, 500, 625, 750 and 1000 MHz in each series, which is
one corner and one mode of one size, and stops at the series' first miss. The highest working
frequency is the last rung below that miss. The drivers and the load are the library's cells from
``make extracted``. The bench names its cells by subcircuit, so a sized pfal_buf also drives and
loads its own gate bench.

The choice
~~~~~~~~~~

The sweep picks for each cell the size of least net energy at 1 fF among the sizes whose four
series all work at the stated frequency. A failed run or extraction is never a pass. When it could
change the pick, because it falls at or below the frequency or takes away a size's energy figure,
the pick is undecided and the command fails. A run that fails above the stated frequency leaves the
pick alone but still fails the command.

The same rule at each rung below the stated frequency gives the narrowest size that a slower
design may use and what it saves against the pick. That is the figure for a user who runs at
100 MHz.

The issue behind this sweep expects at most 0.45 fJ for pfal_buf, 2.4 fJ for pfal_xor2 and
5.0 fJ for pfal_maj3 in the energy grid at tt and 100 MHz, where the first-drawn sizes took 0.448,
3.84 and 7.90 fJ. The expected-energy table gives each pick against these. Where a pick stays above, it
gives the shortfall and the size of least energy that misses the stated frequency, with the series
in which it does.

The first-drawn sizes run in the sweep as well, for the savings. The table writer also compares
the energy of the size that each generator now draws by default with the energy grid's figure in
``doc/energy_table.rst``, and fails when the two differ by more than 1%. Both come from the same
bench, so the check shows that a size drawn, matched and extracted by the sweep is the library's
cell.

How to reproduce
~~~~~~~~~~~~~~~~

From the repository root::

    make cell-sizing

This runs ``python -m herecov.sim.cell_sizing sweep`` and then ``python -m herecov.sim.cell_sizing
table``. The sweep needs ``make extracted`` for the drivers and runs four extractions or ngspice
runs at a time by default, one ngspice thread each. It writes every size's layout, schematic, netlist and run
folders under ``build/cell_sizing/SIZE`` and its results to ``build/cell_sizing/results.json``. A
generator that refuses a width, such as ``first_width`` on a generator from before the tree drawer,
fails the sweep before anything is extracted. ``make cell-sizing CELL_SIZING=--uniform`` leaves out
the tapered trees, ``--cell`` limits the sweep to some cells, and ``--resume`` keeps every size that
``results.json`` already holds with no failed run. The table writer puts the tables
into ``doc/cell_sizing_table.rst`` only after a sweep of the whole list. After part of one it writes
``build/cell_sizing/cell_sizing_table.rst``, which says so in its first lines.

``tests/test_cell_sizing.py`` and ``tests/test_variant.py`` test the pick, the reader of the results,
the tables, the schematics and the check of the extracted netlist on small cases in
``tests/cases``. No test runs the sweep.

Results
~~~~~~~

The sweep ran on the cells of the tree drawer in two parts. ``make cell-sizing CELL_SIZING="--workers 6"`` ran the whole list in 1581 s and stopped at the wider sizes of pfal_buf, because the drawer refused their 1.00 um latch PMOS. With the wider list cut to the drawer's band, ``make cell-sizing CELL_SIZING="--workers 8 --resume"`` kept those results and ran the wider sizes in 372 s. The library's cells were then drawn at the picks. The other cells' benches take the library's pfal_buf as their drivers, and with its wider latch PMOS the energy of pfal_xor2 and pfal_maj3 moved by about 3%, so the table writer's check against the energy grid refused those results. ``make cell-sizing CELL_SIZING="--workers 6 --resume"``, with only pfal_buf's records kept, then ran pfal_xor2 and pfal_maj3 again on the resized drivers, and the tables below come from that.

.. include:: cell_sizing_table.rst

Schematic study of pfal_buf
---------------------------

The cell
~~~~~~~~

pfal_buf is the PFAL gate of the architecture with one true-side and one
complement-side tree device. Every device is an ``sg13_lv_nmos`` or
``sg13_lv_pmos`` with L = 0.13 um. We sized three widths, and the table gives
the widths we recommend.

======  ======  ======  ======  ======  ============  ======================
device  drain   gate    source  bulk    width         recommended width (um)
======  ======  ======  ======  ======  ============  ======================
MP1     Y       Y_b     PCK     PCK     latch PMOS    0.50
MP2     Y_b     Y       PCK     PCK     latch PMOS    0.50
MN1     Y       Y_b     VSS     VSS     latch NMOS    0.30
MN2     Y_b     Y       VSS     VSS     latch NMOS    0.30
MF      PCK     A       Y       VSS     tree          0.50
MFB     PCK     A_b     Y_b     VSS     tree          0.50
======  ======  ======  ======  ======  ============  ======================

The bench
~~~~~~~~~

The bench ``herecov/sim/benches/pfal_buf_chain.sp`` is a schematic chain of
five pfal_buf stages. Stages 1 to 4 run on PCK1 to PCK4, and stage 5 runs on
PCK1 again, from its own copy of the source so that its clock energy is
measured apart. The power clocks are ideal trapezoids with ramps of T/4 and a
peak at the corner supply, and each phase lags the one before by T/4. Every
output rail carries 2 fF of extra load. Stage 1 is driven by an ideal
dual-rail source on the phase before PCK1 with the bits
1 1 0 0 1 0 1 1 1 0 0 0, repeated, so the data change after runs of one, two
and three of the opposite value. Each run lasts 16 cycles, and ngspice ends
a run that goes astray after 400000 time steps.

We ran the grid below, 36 points in all, with the latch NMOS at 0.30 um
throughout.

================  ===============================================
item              values
================  ===============================================
tree width        0.30, 0.50 and 0.80 um
latch PMOS width  0.30 and 0.50 um
corner            tt at 1.2 V and 25 C, ss at 1.08 V and 125 C
PCK frequency     100 MHz, 500 MHz and 1 GHz
================  ===============================================

How a point is judged
~~~~~~~~~~~~~~~~~~~~~

A point passes when every stage holds the input's value in every hold quarter
of the run, including every data change. The high rail must stay at or above
90% of the PCK peak and the low rail at or below 10% of it plus a residue
allowance of 0.10 V. That allowance keeps a passing low rail below the
threshold of the next stage's tree.

We judge the second half of each hold quarter. An adiabatic output trails PCK
by the time constant of its charging path, and after a data change it also
has to pull the old rail down from its residue, so the first half of hold is
left for it to settle. A stage that settles too late shows up as a miss in the
stages after it. The results table also gives the worst levels at the very
start of hold, where no point at 1 GHz would pass.

The PCK energy per stage and cycle is the mean over stages 2 to 4, which have
a real driver and a real load. For each stage we integrate the power of its
PCK source, v times i, on ngspice's own time points over the 12 cycles after
two settling cycles, which is one whole data pattern. Delivered energy is the
positive part, recovered energy the negative part as a positive number, and
net energy their difference. A point that misses has no energy figure.

As a cross-check, ngspice integrates the clock power of stage 3 a second time
with its own ``meas tran ... integ`` over the same window, and the script
compares the three figures with its own for that stage. Each must agree within 1% of the script's
figure, and a figure below 0.01% of the window's delivered energy must be that
small in both. A disagreement, or an ngspice figure that is missing or does not
parse, fails the run. The check held at every point of the grid. The largest
difference was 0.20%, in net energy at tt, 100 MHz and 0.80 / 0.30 / 0.50,
the point where net energy is the smallest share of delivered energy.

How to reproduce
~~~~~~~~~~~~~~~~

From the repository root::

    python -m herecov.sim.sizing

The script reads each run through ``herecov/sim/runs.py``. Before ngspice
starts, that module refuses a deck whose transient has no ``stop after`` step
limit, and a run fails there when its log shows an aborted transient, a failed
measure or an ngspice error, when ngspice exits non-zero, or when its data
stop short. Runs go six at a time, with one ngspice thread each, and the whole
grid took about 70 s. Every figure on this page came from one run of that
command, and each row's run folder is named after its point, as in
``build/sizing/ss_500MHz_tree0.50_latn0.30_latp0.50``. The script writes the
same tables to ``build/sizing/results.rst`` and the per-hold misses and both
sets of stage 3 figures to ``build/sizing/results.json``. No run failed in the
reader.

A failed run counts as neither a pass nor a miss. When a width set has a
failed run above its highest passing frequency at a corner, or no passing
frequency and a failed run, its highest frequency reads "unknown" with the
failed frequency named. The script writes its tables all the same and then
exits with status 1.

``tests/test_sizing.py`` reruns the recommended widths at tt and 100 MHz,
which takes about 15 s, and compares the result with that row of the table
below within the rounding of its two decimals.

Results
~~~~~~~

Widths are given as tree / latch NMOS / latch PMOS. The highest frequency is
the highest of the three grid frequencies at which every stage follows every
data change.

==================  ======  ===============  =====================
widths (um)         corner  highest f (MHz)  net energy there (fJ)
==================  ======  ===============  =====================
0.30 / 0.30 / 0.30  tt      500              1.48
0.30 / 0.30 / 0.30  ss      100              0.65
0.30 / 0.30 / 0.50  tt      500              1.43
0.30 / 0.30 / 0.50  ss      500              1.63
0.50 / 0.30 / 0.30  tt      1000             2.24
0.50 / 0.30 / 0.30  ss      500              1.69
0.50 / 0.30 / 0.50  tt      1000             2.08
0.50 / 0.30 / 0.50  ss      500              1.55
0.80 / 0.30 / 0.30  tt      1000             2.36
0.80 / 0.30 / 0.30  ss      500              1.77
0.80 / 0.30 / 0.50  tt      1000             2.18
0.80 / 0.30 / 0.50  ss      500              1.62
==================  ======  ===============  =====================

Every point of the grid:

==================  ======  =======  ============  =====================  ============================  ==============  ==============  ========
widths (um)         corner  f (MHz)  follows       high / low judged (V)  high / low at hold start (V)  delivered (fJ)  recovered (fJ)  net (fJ)
==================  ======  =======  ============  =====================  ============================  ==============  ==============  ========
0.30 / 0.30 / 0.30  tt      100      yes           1.20 / 0.00            1.19 / 0.00                   3.79            3.24            0.55
0.30 / 0.30 / 0.30  tt      500      yes           1.20 / 0.00            0.87 / 0.21                   4.34            2.87            1.48
0.30 / 0.30 / 0.30  tt      1000     no, 35 of 76  0.66 / 0.49            0.58 / 0.56                   miss
0.30 / 0.30 / 0.30  ss      100      yes           1.08 / 0.00            1.06 / 0.00                   3.16            2.52            0.65
0.30 / 0.30 / 0.30  ss      500      no, 35 of 76  0.63 / 0.41            0.52 / 0.50                   miss
0.30 / 0.30 / 0.30  ss      1000     no, 37 of 76  0.00 / 1.09            0.05 / 0.77                   miss
0.30 / 0.30 / 0.50  tt      100      yes           1.20 / 0.00            1.19 / 0.00                   4.13            3.60            0.53
0.30 / 0.30 / 0.50  tt      500      yes           1.20 / 0.00            0.93 / 0.23                   4.71            3.28            1.43
0.30 / 0.30 / 0.50  tt      1000     no, 7 of 76   1.06 / 0.11            0.63 / 0.55                   miss
0.30 / 0.30 / 0.50  ss      100      yes           1.08 / 0.00            1.07 / 0.00                   3.42            2.81            0.61
0.30 / 0.30 / 0.50  ss      500      yes           1.02 / 0.04            0.57 / 0.49                   4.08            2.45            1.63
0.30 / 0.30 / 0.50  ss      1000     no, 37 of 76  0.00 / 1.09            0.06 / 0.88                   miss
0.50 / 0.30 / 0.30  tt      100      yes           1.20 / 0.00            1.19 / 0.00                   4.46            3.90            0.56
0.50 / 0.30 / 0.30  tt      500      yes           1.20 / 0.00            0.95 / 0.11                   4.96            3.45            1.51
0.50 / 0.30 / 0.30  tt      1000     yes           1.09 / 0.03            0.66 / 0.49                   5.21            2.97            2.24
0.50 / 0.30 / 0.30  ss      100      yes           1.08 / 0.00            1.06 / 0.00                   3.67            3.03            0.65
0.50 / 0.30 / 0.30  ss      500      yes           1.02 / 0.01            0.59 / 0.44                   4.17            2.49            1.69
0.50 / 0.30 / 0.30  ss      1000     no, 55 of 76  0.00 / 1.10            0.02 / 0.78                   miss
0.50 / 0.30 / 0.50  tt      100      yes           1.20 / 0.00            1.19 / 0.00                   4.79            4.26            0.52
0.50 / 0.30 / 0.50  tt      500      yes           1.20 / 0.00            1.02 / 0.13                   5.31            3.89            1.41
0.50 / 0.30 / 0.50  tt      1000     yes           1.17 / 0.01            0.68 / 0.50                   5.58            3.49            2.08
0.50 / 0.30 / 0.50  ss      100      yes           1.08 / 0.00            1.07 / 0.00                   3.92            3.33            0.59
0.50 / 0.30 / 0.50  ss      500      yes           1.07 / 0.00            0.62 / 0.45                   4.44            2.89            1.55
0.50 / 0.30 / 0.50  ss      1000     no, 53 of 76  0.00 / 1.09            0.04 / 0.89                   miss
0.80 / 0.30 / 0.30  tt      100      yes           1.20 / 0.00            1.18 / 0.00                   5.48            4.87            0.61
0.80 / 0.30 / 0.30  tt      500      yes           1.20 / 0.00            0.99 / 0.06                   5.93            4.30            1.63
0.80 / 0.30 / 0.30  tt      1000     yes           1.15 / 0.01            0.71 / 0.43                   6.01            3.65            2.36
0.80 / 0.30 / 0.30  ss      100      yes           1.08 / 0.00            1.06 / 0.00                   4.48            3.78            0.70
0.80 / 0.30 / 0.30  ss      500      yes           1.05 / 0.01            0.63 / 0.39                   4.84            3.07            1.77
0.80 / 0.30 / 0.30  ss      1000     no, 54 of 76  0.00 / 1.10            0.00 / 0.78                   miss
0.80 / 0.30 / 0.50  tt      100      yes           1.20 / 0.00            1.19 / 0.00                   5.79            5.24            0.55
0.80 / 0.30 / 0.50  tt      500      yes           1.20 / 0.00            1.07 / 0.07                   6.27            4.79            1.48
0.80 / 0.30 / 0.50  tt      1000     yes           1.18 / 0.01            0.73 / 0.45                   6.44            4.26            2.18
0.80 / 0.30 / 0.50  ss      100      yes           1.08 / 0.00            1.07 / 0.00                   4.71            4.10            0.61
0.80 / 0.30 / 0.50  ss      500      yes           1.07 / 0.01            0.66 / 0.41                   5.16            3.54            1.62
0.80 / 0.30 / 0.50  ss      1000     no, 43 of 76  0.00 / 1.10            0.04 / 0.89                   miss
==================  ======  =======  ============  =====================  ============================  ==============  ==============  ========

The first miss of each point that misses, with the stage, the cycle of the
run and the bit it should hold:

==================================================  ======================================================================
run folder                                          first miss
==================================================  ======================================================================
build/sizing/tt_1000MHz_tree0.30_latn0.30_latp0.30  stage 1 cycle 2 bit 0: high rail down to 1.05 V, low rail up to 0.06 V
build/sizing/ss_500MHz_tree0.30_latn0.30_latp0.30   stage 1 cycle 2 bit 0: high rail down to 0.95 V, low rail up to 0.06 V
build/sizing/ss_1000MHz_tree0.30_latn0.30_latp0.30  stage 1 cycle 2 bit 0: high rail down to 0.35 V, low rail up to 0.71 V
build/sizing/tt_1000MHz_tree0.30_latn0.30_latp0.50  stage 5 cycle 2 bit 0: high rail down to 1.06 V, low rail up to 0.11 V
build/sizing/ss_1000MHz_tree0.30_latn0.30_latp0.50  stage 1 cycle 2 bit 0: high rail down to 0.42 V, low rail up to 0.70 V
build/sizing/ss_1000MHz_tree0.50_latn0.30_latp0.30  stage 1 cycle 2 bit 0: high rail down to 0.58 V, low rail up to 0.49 V
build/sizing/ss_1000MHz_tree0.50_latn0.30_latp0.50  stage 1 cycle 2 bit 0: high rail down to 0.65 V, low rail up to 0.47 V
build/sizing/ss_1000MHz_tree0.80_latn0.30_latp0.30  stage 1 cycle 2 bit 0: high rail down to 0.66 V, low rail up to 0.41 V
build/sizing/ss_1000MHz_tree0.80_latn0.30_latp0.50  stage 1 cycle 2 bit 0: high rail down to 0.77 V, low rail up to 0.35 V
==================================================  ======================================================================

At 1 GHz and ss no width set follows the data. The first change of the
pattern, a 0 after two 1s, already misses the levels in stage 1, and later
stages take the wrong value, as the design review found. A 0.30 um tree also
misses at tt and 1 GHz, and with a 0.30 um latch PMOS also at ss and 500 MHz.
There the high rail of stage 1 only reaches 1.05 V and 0.95 V after a data
change, and the later stages lose it. With a 0.30 um tree and a 0.50 um latch
PMOS at tt and 1 GHz, only stage 5 misses, by 20 mV. Stage 5 has no stage
after it, so this may be partly an edge of the bench, but we count it as a
miss.

Recommendation
~~~~~~~~~~~~~~

We recommend a 0.50 um tree, a 0.30 um latch NMOS and a 0.50 um latch PMOS.
It is the narrowest tree that follows the data up to 1 GHz at tt and 500 MHz
at ss, and the wider latch PMOS raises the judged high rail at those two
points to 1.17 V and 1.07 V, about 0.1 V above the limit, where the 0.30 um
latch PMOS leaves 0.01 V at tt and 1 GHz. It also has the lowest net PCK
energy of the six sets at every point where any set follows the data.

What was not run
~~~~~~~~~~~~~~~~

These are schematic runs without layout parasitics, on ideal trapezoid clocks
with no clock generator or rail resistance, and with the 2 fF rail load
standing in for wiring. We did not vary the latch NMOS width, the supply
within a corner (the design review's miss at tt with 1.08 V), mismatch or any
corner other than tt and ss. The cross-check covers stage 3 only, the energy
study's step-halving test was not part of this run, and the DCDB family was not
sized. The widths must be confirmed on the extracted pfal_buf in the pipeline
bench.
