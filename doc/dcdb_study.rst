dcdb_xor2 sizes and VDC
-----------------------

The cell
~~~~~~~~

dcdb_xor2 is pfal_xor2 with the sources of its latch NMOS pair on a node FOOT,
which a diode-connected foot MD in two fingers ties to the DC bias VDC, as in
section 3 of "Ultra low power adiabatic logic using diode connected DC biased
PFAL logic". The plan's section 1.4 found that along a cascade of extracted
dcdb_xor2 stages the levels alternate from stage to stage, and that some low
rails stay above PCK/2. We asked whether a set of widths, or a VDC, keeps
every low rail below PCK/2 and every high rail above it, as a full-swing stage
does, and up to what frequency a cascade still follows its data.

We tried the drawn widths and the ones a designer would try first. The latch
PMOS stays at 0.50 um throughout, and the foot width is that of each of MD's
two fingers.

=========  =========  ===============  =========  ===================================================
size       tree (um)  latch NMOS (um)  foot (um)  why
=========  =========  ===============  =========  ===================================================
drawn      1.05       0.30             0.30       the cell as committed
wide foot  1.05       0.62             0.62       the widest latch NMOS the generator allows in this
                                                  cell, with the foot as wide as the latch NMOS
tree 0.50  0.50       0.30             0.30       a narrower tree, from the plan's section 1.4
tree 0.30  0.30       0.30             0.30       the least contacted width, from the same section
=========  =========  ===============  =========  ===================================================

The generator keeps the foot no wider than the latch NMOS, so a wider foot
needs a wider latch NMOS.

How we ran it
~~~~~~~~~~~~~

``python -m herecov.sim.dcdb_study`` draws each size with the generator's
parameters and writes its schematic from ``cells/dcdb_xor2.cdl`` with the
size's widths. It extracts the size with ``signoff extract`` under a
configuration of its own in ``build/dcdb_study/SIZE``, which includes
``signoff/herecov.limits.toml`` and takes the tap, the VDC bias and the joined
ports from ``signoff/herecov.toml``, so that each variant is matched as the
real cell is. It then checks that the extracted netlist holds the size's
devices. ``tests/test_dcdb_study.py`` checks that the drawn size extracts to
the same netlist as ``make extracted`` gives.

Each size runs on the pipeline bench of ``herecov/sim/pipeline.py`` in two
modes. In the chain, six dcdb_xor2 stages with B held at 0 act as buffers on
phases 1 to 6, fed by ideal dual-rail data on phase 0 in which every bit
follows two of the opposite value. In gate mode, a dcdb_xor2 on phase 2 takes
both inputs from dcdb_xor2 buffers on phase 1, which ideal data drive, and
drives one more buffer on phase 3. dcdb_buf is not drawn yet, so dcdb_xor2
with B at 0 stands in for it, as in the bench. Every stage drives the next one
plus 1 fF per rail. PCK is an ideal trapezoid with ramps of T/4 and its peak at
the corner's supply, 1.2 V at tt and 25 C, and 1.08 V at ss and 125 C.

The bench judges the second half of every hold quarter after two settling
cycles. For each judged stage we take its highest low rail and its lowest high
rail over those windows, and for a run the worst over its judged stages, which
are all six in the chain and the gate alone in gate mode. A run holds when
every low rail stays below PCK/2 and every high rail above it. It keeps its
levels apart when every high rail stays above the low rail of the same hold,
and it loses data otherwise.

We ran every size in both modes at tt and ss, 100 MHz and VDC 0.1, 0.2, 0.25
and 0.3 V, which is 64 runs. Each chain that held or kept its levels apart ran
again at 150 MHz, and at 200 MHz if it still did, which added 32 runs. One
more run repeats the drawn size's chain at tt, 100 MHz and VDC 0.25 V with the
FOOT nodes of its first three stages probed. Every run has its own folder
under ``build/dcdb_study/SIZE``, one ngspice thread and a step limit, and four
ran at a time. The command took 7 minutes and wrote the tables below into
``doc/dcdb_study_table.rst``. The last run was on the cells of the tree drawer.

Results
~~~~~~~

.. include:: dcdb_study_table.rst

At the library's VDC of 0.25 V no size holds at tt. With the drawn size the
gate holds in every case we ran, but the chain holds only at VDC 0.1 V and tt.
At ss the chains of the drawn size and the wide foot keep their levels apart
at 100 MHz, but neither holds at any VDC, because the low rails of their odd
stages stay above PCK/2.

VDC is what moves the tt levels. Going from 0.3 V to 0.1 V lowers the chain's
highest 0 by 0.10 V, and at 0.1 V the wide foot holds with a lower highest 0
than the drawn size. At 0.2 V and above the foot width changes little at tt,
and at ss the wide foot narrows the gap between the levels.

Narrower trees raise every low rail. Both lose data at ss at every VDC.

The drawn size and the wide foot follow their data up to 150 MHz at tt and up
to 100 MHz at ss, at every VDC, and the drawn size at VDC 0.1 V and tt up to
200 MHz, the highest we ran.

Why the levels alternate
~~~~~~~~~~~~~~~~~~~~~~~~

We read the traced run, the drawn size's chain at tt, 100 MHz and VDC 0.25 V,
in ``build/dcdb_study/tree1.05_nmos0.3_foot0.3_pmos0.5/trace``. Its nodes are
the data pair d and d_b, the stage outputs s1, s1_b, s2, s2_b, s3 and s3_b,
and xstage1.foot to xstage3.foot, the FOOT nodes of the first three stages.
The last table above gives their low rails, and FOOT, in two cycles.

A stage's low level is set by where its low rail starts the evaluate quarter.
During the wait quarter the stage's PCK is at 0 V while its inputs evaluate.
The tree on the side whose input rises dumps that rail into PCK, and the other
rail follows it down through its latch PMOS, whose gate is the rail being
dumped, until it is about a PMOS threshold above PCK. So in stage 1, whose
input low rail is the ideal 0 V, the rail that is to be low starts evaluate
at 0.3 V to 0.4 V. In stage 2 the input low rail is stage 1's low rail at about
0.6 V, which turns on stage 2's tree on the low side as well, so both of its
rails are dumped to 0 V.

During evaluate the low rail is lifted by 0.2 V to 0.45 V, whatever level it
starts from. In hold stage 1's low rail rises by a further 0.05 V, which we put
down to the next stage's evaluate coupling in through the gate of that stage's
tree. The foot takes back little of the lift. In hold FOOT follows the low
rail through the latch NMOS on that side. In stage 1 it ends 0.36 V to 0.39 V
above VDC, where MD carries a small subthreshold current, and in stage 2 less
than 0.2 V above VDC, where MD carries almost none. Stage 1 therefore ends its hold near 0.6 V,
and stage 2 near 0.4 V. A low rail near 0.4 V hardly turns on the next tree,
so stage 3 starts like stage 1, and the pattern repeats down the chain.

The plan's first reading is right that the rail is dumped through the tree
into PCK in the wait quarter, but that happens only in a stage that follows a
high low rail. Nor does the low rail come down to VDC plus the foot's
threshold from above. It is lifted to its level from below, and the foot,
still under its threshold, takes little of the lift back. A lower VDC moves
the foot's threshold down with it, which is how the chain comes to hold at
VDC 0.1 V.

To see where the lift comes from, we split the low rail Y of stages 1 and 2 in
a copy of the drawn size's extracted netlist, with a zero-volt source in front
of each device terminal on Y and of its wiring capacitance to Y_b, PCK, n1 and
FOOT, and integrated the source currents over the quarters of a 0 that follows
three 1s. This was a one-off run outside the study, and its deck is not in the
repository. In stage 1's evaluate, 1.4 fC came into Y. Of that, 0.35 fC came
through the latch PMOS on Y before the latch had settled, 0.31 fC through the
gate of the other latch PMOS, whose channel sits at PCK, and 0.58 fC through
the wiring to Y_b and PCK. The tree nodes n1 and n2 took 0.63 fC back. In the
wait quarter before, the latch PMOS on Y had taken 1.73 fC from Y into PCK,
and in stage 2's wait quarter 1.80 fC left Y through its tree and n1 into PCK.

How the earlier figures differ
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate in gate mode is driven by buffers that see ideal data. Those buffers
behave like chain stage 1 and give the gate input low rails near 0.6 V, so the
gate behaves like stage 2, with both of its rails dumped in wait and its low
rail ending near 0.5 V. The six-stage chain's worst low rail comes from its
odd stages, which behave like stage 1. The swing run of
``doc/dcdb_xor2_swing.rst`` drives the cell with ideal inputs and no load, so
it behaves like stage 1 too. We did not separate how its two switching inputs
and its missing load move its levels against the chain's.

At ss the high rail of that swing run does not droop. We reran its ss case in
a scratch folder and read its waveforms. The high rail rises slowly through
evaluate and hold, and the judged window opens before it has arrived. A tree
device passes PCK only up to about a threshold below its gate, so the last
part of the rise has to come through the latch PMOS, whose gate is the low
rail. With the low rail near 0.6 V and PCK at 1.08 V that PMOS has little
gate drive at ss and 125 C. The chain's odd stages at ss show the same slow
high rail in the stage table, and stage 3's waveform rises the same way. Its
even stages and the gate mode, whose low rails stay near 0.5 V or lower, reach
the peak.

Decision
~~~~~~~~

No size holds every DCDB stage on the right side of PCK/2 at tt and 100 MHz
with VDC at the library's 0.25 V, so dcdb_xor2 keeps its drawn size. At VDC
0.1 V the drawn size already holds at tt, and no size holds at ss at any VDC.
The VDC of the library's corners is set in the locked
``signoff/herecov.limits.toml``.

The DCDB cells are therefore reduced-swing cells. At 100 MHz every hold of the
drawn size carries its 1 above its 0, but the 0 lies above PCK/2 at tt from
VDC 0.2 V up and at ss at every VDC, so only another DCDB stage or a pfal_buf
may read it, as the plan's section 1.3 already asks. dcdb_xor2's swing and its highest working
frequency are those of the drawn size in the swing table above.

What was not run
~~~~~~~~~~~~~~~~

* Latch PMOS widths other than 0.50 um, trees wider than 1.05 um (the
  generator allows up to 1.095 um in this cell), and feet between 0.30 um and
  0.62 um.
* Gate mode above 100 MHz, frequencies between those of the table, and the
  energy grid's 500 MHz and 1 GHz.
* A wider latch NMOS with the drawn foot. A first screen outside the study,
  of the chain at tt only, gave it a highest 0 about 15 mV above the drawn
  size's at VDC 0.25 V.
* A DCDB stage that drives a pfal_buf, a drawn dcdb_buf, and VDC values
  other than the four of the table.
* Energy. The study judges levels only.
* A rerun with a halved time step.
