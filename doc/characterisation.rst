Characterisation
================

The Liberty views ``lib/herecov_tt.lib`` and ``lib/herecov_ss.lib`` give pfal_buf, pfal_xor2, pfal_maj3 and dcdb_xor2 their timing, and pfal_tap and pfal_fill their area and power pins. ``herecov/sim/characterise.py`` writes both from ngspice runs on the netlists that ``signoff extract`` writes to ``build/extracted``, which ``signoff help models`` names as the ones to characterise. The Verilog models take their specify blocks from the same files.

The model
---------

A PFAL gate samples its inputs as PCK rises, holds its outputs while PCK is high, and returns both outputs to 0 V as PCK falls. In Liberty each logic cell is therefore a flip-flop clocked on PCK and cleared while PCK is low, as section 4.1 of the plan has it::

    ff (IQ, IQN) { clocked_on : "PCK"; next_state : FUNCTION; clear : "!PCK"; }

FUNCTION is ``A`` for pfal_buf, ``A ^ B`` for pfal_xor2 and dcdb_xor2 and ``(A & B) | (B & C) | (C & A)`` for pfal_maj3.

======================  =========  =============  ================================================================
pin                     direction  function       timing
======================  =========  =============  ================================================================
PCK                     input      clock          capacitance
A, B, C                 input                     capacitance, setup_rising and hold_rising to PCK
A_b, B_b, C_b           input                     capacitance
Y                       output     ``IQ``         rising_edge from PCK with its rise, clear from PCK with its fall
Y_b                     output     ``IQN & PCK``  from PCK, positive unate, rise and fall
VSS, VDC                power pin
======================  =========  =============  ================================================================

The complement inputs carry no constraint, since the function reads only the true inputs. Y rises only as PCK rises and falls only as PCK falls, so its rising_edge arc holds the rise and its clear arc the fall. pfal_tap and pfal_fill have their area from LEF and the power pins PCK, VSS and VDC. LEF now gives PCK of a logic cell as an input with USE POWER, which agrees with the clock pin of Liberty and leaves it a rail for the router and the block's straps. The tap and the filler keep PCK as INOUT. The routed block of ``doc/block.rst`` was rebuilt on the new LEF views and passes ``signoff run --only routed``.

Delays are taken at 50% of the PCK peak and slews from 20% to 80% of it, as in the kit's libraries.

The grid
--------

The PCK index is the slew of a straight ramp, which is the waveform that ``signoff`` drives (design review finding 7). Its five points are the slews of ramps of T/4 from 1 GHz to 100 MHz.

==========  =========  =========
PCK slew    ramp       frequency
==========  =========  =========
150 ps      250 ps     1 GHz
300 ps      500 ps     500 MHz
450 ps      750 ps     333 MHz
750 ps      1.25 ns    200 MHz
1.5 ns      2.5 ns     100 MHz
==========  =========  =========

The load index runs from one to four fanouts of the cell's largest input rail capacitance at that corner, each with 1 fF of wire, and the same load goes on Y and Y_b. Where four fanouts fall short of the cell's max_capacitance, the last load is max_capacitance instead, so that the tables reach the limit and no timing tool has to extrapolate within it. Today this only happens to pfal_buf at ss, whose last load grows from 4.90 fF to 4.97 fF. The result tables below give each cell's loads. Setup and hold are taken at PCK slews of 150 ps and 1.5 ns by data slews of 150 ps and 1.5 ns, with the smallest load of the cell on both outputs.

The runs
--------

Each corner uses the models and temperature that the pipeline bench uses: the ``mos_tt`` section of ``cornerMOSlv.lib`` at 25 C and 1.2 V, and ``mos_ss`` at 125 C and 1.08 V, with VDC at the 0.25 V of the locked limits. The characteriser reads the corners from ``signoff/herecov.limits.toml`` and stops if their supply or temperature differs from the pipeline bench's. A deck holds many transients, each from its own operating point, and goes through ``runs.run`` with one ngspice thread, a step limit and its own folder under ``build/characterise``. Every data file goes through ``runs.read_wrdata``. The decks share the cores given by ``--jobs``, all of them by default.

Delays and slews
~~~~~~~~~~~~~~~~

A delay run starts with PCK at 0 V and an input vector on every pair, which stays until the run ends. PCK rises, stays high for a ramp and 1 ns, falls and stays low for 1 ns. The rail that the vector makes rise gives the delay and slew of the rise, and then of the fall as PCK falls. Y's rise goes into its rising_edge arc and its fall into its clear arc. Y_b's edges go into its arc from PCK.

Every vector runs twice at each grid point, with the table's load on the rising output and either the same load or none on the other one. An unloaded complement rises further with PCK before the latch decides, which slows the rising output. For the first-drawn pfal_buf at tt, a PCK slew of 150 ps and 5.04 fF, Y took 67.8 ps with Y_b loaded like Y and 93.6 ps with Y_b unloaded. Each table entry is the slowest run of its grid point, with that run's slew. This is also the figure that ``signoff`` compares, which takes the slowest side state.

At ss, with a heavy load on the rising output and nothing on the other one, the resized PFAL cells do not settle before PCK falls at the fastest PCK slews. The Liberty file of ss lists each such run in a comment. pfal_buf misses at a slew of 150 ps with its largest load, pfal_xor2 at 150 ps with its two largest loads and at 300 ps with its largest, and pfal_maj3 at slews of 150 ps to 450 ps. A 20% to 80% slew of 150 ps is a quarter-period ramp of 250 ps, the ramp of a 1 GHz power clock, 300 ps that of 500 MHz and 450 ps that of 333 MHz. Each cell misses only above the frequency at which it follows its data at ss (``doc/operating_range.rst``). At those grid points the tables hold only the runs with equal loads, so an entry can be lower than the one for a smaller load, and the row is not monotonic there.

The rail that starts from a residue
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A delay run keeps its inputs through the fall of PCK, so the high rail follows PCK to 0 V through its tree, and every run starts from both rails at 0 V. ``signoff``'s arcs check simulates the same state. In four-phase operation the inputs go null before PCK falls, and the high rail keeps a residue of about abs(Vtp) through the wait quarter (section 1.2 of the plan). When the next value is the opposite one, the new high rail rises against that residue, and the rise is slower than the table says.

The tables leave this case out. ``tests/cases/characterise/pfal_buf_residue.sp`` shows its size for pfal_buf at tt, a PCK slew of 150 ps and 5.14 fF on both outputs. After a cycle of A = 0 with null inputs in hold, Y_b waits at 0.27 V, and Y then takes 96.1 ps, 5% more than the table's 91.6 ps. The first-drawn pfal_buf, whose latch PMOS was 0.50 um against today's 0.80 um, kept 0.31 V and took 12% more. Whether a cell still follows its data with the residue is what the pipeline bench judges at each cell's stated frequency, and its [[spec]] rows in ``signoff/herecov.toml`` are part of every sign-off run. Static timing with these tables therefore holds only together with those rows.

Setup and hold
~~~~~~~~~~~~~~

A constraint run puts a data edge on one input pair, both rails at the data slew, and holds the other inputs in a state in which that pin decides the output. PCK rises at the PCK slew from 0 V and stays high. Both outputs carry the cell's smallest load.

The cell takes a value when the rail of that value ends within a tenth of the PCK peak, and the other rail stays below half way from where it started to the peak until then. ``signoff`` fails an output that should stand and moves by more than half of its swing, and we use the same limit. The rule stops at the settling of the winning rail, because an input that flips after the latch has decided fights the latch for as long as PCK is high, and the losing rail then sits at a level that does not depend on when the flip came.

For a DCDB cell that level lies above half of the peak, so the limit could not apply for as long as PCK is high. The constraint runs give these levels of the losing rail, with their share of the PCK peak.

======  ===========================  ===========
corner  PFAL cells                   dcdb_xor2
======  ===========================  ===========
tt      0.26 V to 0.29 V, 22 to 24%  0.69 V, 57%
ss      0.23 V to 0.26 V, 21 to 24%  0.58 V, 54%
======  ===========================  ===========

Setup is the latest data edge, between 50% points, at which the cell takes the new value, counted positive when the data comes before PCK. Hold is the earliest at which it keeps the old value, counted positive after PCK. One run with the data edge at a given offset from PCK serves both, since setup asks for the new value and hold for the old one. The search bisects the offsets from half of both ramps plus 0.1 ns before PCK's midpoint to as much after it, down to 1/1024 of that interval, which is 0.68 ps at slews of 150 ps and 5.1 ps at 1.5 ns, and writes the end at which the cell works. Each table entry is the largest value over the side states of the other inputs.

The signs stay as the cell has them (design review finding 13). With PCK and data slews of 150 ps every setup is negative, so an input may still change after PCK crosses 50% and be taken. With a data slew of 1.5 ns the sign depends on the cell, the pin and the corner. The setup fault of the plan therefore subtracts 30% of the size of each setup, which allows data later than the cell takes it, instead of scaling by 0.7.

Capacitances
~~~~~~~~~~~~

An input rail's capacitance is the charge from its source over the swing, with PCK at 0 V, on the rising and the falling edge at a slew of 150 ps, and from every state of the other inputs. The file holds the largest. PCK's capacitance is the charge from PCK over its swing on either edge at a slew of 150 ps, with the smallest load on both outputs, and the largest over the vectors. It includes the charge of the rising output and its load, which PCK supplies in a PFAL gate.

max_capacitance
~~~~~~~~~~~~~~~

Each output's max_capacitance is the load at which the pipeline bench judges it (section 5 of the plan and design review finding 17). That is the stated wire load of 4 fF, which ``herecov/sim/pipeline.py`` holds as WIRE_LOAD, plus the largest input capacitance that the bench hangs on that output in the cell's own stated points. Y drives the true rail of a fanout and Y_b its complement, so each output takes the capacitance of its own rail.

The fanout is part of that load and cannot be left out. Every output must drive the inputs of a PFAL stage on the next phase. As that stage's PCK falls, its tree gates pull this cell's residual rail down, and without them the cell starts its next evaluation against a larger residue. With wire or a static input alone, pfal_maj3 loses data at ss at its stated frequency, and pfal_buf keeps its value but misses the full-swing levels of ``doc/operating_range.rst``. The kit latch through which the plan reads the shuttle's results is such a static input.

=========  ===================================================================================
cell       fanouts of a judged stage of the cell
=========  ===================================================================================
pfal_buf   A of pfal_buf, as the load stage and as the next stage of the chain
pfal_xor2  A of pfal_buf as the load stage, A of pfal_xor2 as the next stage of the chain
pfal_maj3  A of pfal_buf as the load stage, A of pfal_maj3 as the next stage of the chain
dcdb_xor2  A of dcdb_xor2 as the load stage and in the chain, A of pfal_buf in the run into
           pfal_buf, and A and B of dcdb_xor2 from the drivers
=========  ===================================================================================

The bench also judges the drivers of a DCDB gate. No dcdb_buf is drawn yet, so they are dcdb_xor2 with B at 0, one on each input of the gate under test, and dcdb_xor2's outputs therefore carry its own B, the heaviest input of the library. The drivers of a PFAL gate are pfal_buf and are not judged, so they count for nothing. ``tests/test_characterise.py`` builds the bench's decks for every cell and corner and checks that their judged outputs drive exactly these pins.

The characteriser measures the input capacitances of all cells before anything else, since a cell's limit needs its fanouts' values at the same corner. It rounds them to the 0.01 fF that the file holds before it adds them up, so the rule gives the same number from a Liberty file as from the runs. The result tables below list each cell's max_capacitance.

``signoff help models`` lists max_capacitance among the things a project tests itself. Its liberty check has OpenSTA and Yosys read the files, and its arcs check compares the tables at their own grid points, so neither judges the limit or asks that the load index reach it. We keep the tables reaching it as described under the grid, and our own test checks both. The block flow compares every routed rail with these limits (``doc/block.rst``).

What the files leave out
~~~~~~~~~~~~~~~~~~~~~~~~

The files have no leakage_power and no internal_power. The cells take their energy from PCK, which Liberty holds as a clock pin, so Liberty's power groups, which count the energy from the power pins, would not hold the figure that matters. The energy study of the plan reports it, and ``signoff/pending`` lists it as herecov-brief:figure:energy_grid. ``signoff`` compares leakage and energy only where a Liberty file has them.

The configuration in signoff
----------------------------

No logic cell has a vector list. ``legal`` keeps each input pair complementary, and ``precharge = "!PCK"`` lets the inputs change only while PCK is low, as a PFAL gate needs. With a vector list the arcs check finds no input sequence that shows an arc, and without ``precharge`` the logic check flips an input while PCK is high, which a PFAL gate cannot follow (issue 10). With this configuration the checks cover:

========  ====================================================================================================
check     what it covers
========  ====================================================================================================
logic     every input vector, changed only while PCK is low, against the Verilog model and the Liberty function at tt and ss. With the Liberty files in place, ``signoff`` drives PCK with ramps of 83 ps, a slew of 50 ps.
liberty   OpenSTA and Yosys read both files, and their pins, areas, conditions, senses and arcs agree with the other views. Each specify delay, setup and hold lies within its tables' range.
arcs      each delay and slew table at a grid point of its choosing and at every sharp bend that it finds, within 5% or 2 ps of ngspice. Setup and hold of every true input at slews of 150 ps, which must work at the table value and be disturbed 30% short of it. Every pin capacitance within a factor of 1.35.
spec      the pipeline bench of each logic cell at its stated frequency: four-phase order, null inputs, each vector after two cycles of the opposite output, the residue, and dcdb_xor2's levels.
rebuilt   ``lib/*.lib`` equal ``build/lib/*.lib`` and ``verilog/*.v`` equal ``build/verilog/*.v``.
faults    ``tests/faults/short_setup.patch`` must fail arcs, with pfal_buf characterised again and the other cells as committed.
========  ====================================================================================================

dcdb_xor2 keeps its ``levels``, which state its reduced swing. ``signoff``'s logic check judges its outputs against them, and the pipeline bench reads its highest 0 and lowest 1 from them. Its ``step_ns = 20`` is gone. It slowed the PCK edge of the vector list, after which the low rail drained through a foot diode that was nearly off while the inputs were null. Without a vector list ``legal`` keeps the inputs valid, and the logic check passes at tt and ss with the steps that the Liberty file sets.

Issue 10 also asked whether pfal_xor2 with trees of 0.30 um and 0.50 um passes the logic check with the Liberty files in place. We did not try it, since it needs a layout and schematic change, which the re-sizing issue will bring.

The Verilog models
------------------

The models in ``verilog`` stay written by hand, and ``herecov/sim/verilog_timing.py`` fills in their numbers from the Liberty files, as their second line says. The specify block of each logic cell gives ``(PCK => Y)`` and ``(PCK => Y_b)`` as a rise and a fall delay and a ``$setuphold`` of every true input against ``posedge PCK`` with a notifier. ``signoff`` wants each of these within its tables' range at every corner, so each number is the largest value that lies within the range at tt and at ss.

Icarus does not run timing checks, so the models also carry the windows as the parameters SETUP and HOLD, the largest setup and hold of their pins. A change of an input within SETUP before the rise of PCK, or within HOLD after it, gives x on both outputs (design review case 5.3). The models keep the null on the fall of PCK and the x on a fighting input.

Building the views
------------------

``make lib`` runs ``python -m herecov.sim.characterise`` into ``build/lib`` and ``python -m herecov.sim.verilog_timing`` into ``build/verilog``. ``make`` and ``make test`` run it, so CI rebuilds the views and ``signoff``'s rebuilt check compares them with the committed ones. ``make lib-views`` copies them over ``lib`` and ``verilog``. The committed files come from ``make lib-views`` on the resized cells, on an 8-core machine, whose lib step took 145 s for both corners. ``make lib`` uses every core unless JOBS says otherwise, and prints its wall time, which CI keeps.

``make lib LIB_CELLS=pfal_buf`` characterises pfal_buf alone and takes every other logic cell's group, delay template and unsettled runs from the committed file of each corner, unchanged. It passes ``--recharacterise`` to the characteriser once for each cell named. The short-setup fault builds with ``make lib-views LIB_CELLS=pfal_buf``, so that its build characterises one cell instead of four and signoff's arcs check finds pfal_buf's setup written short. Before any run the characteriser reads both committed files and stops if one is missing, was not written by it, or lacks a logic cell or its delay template. It also stops when anything in a committed file outside the logic cells, such as the corner's voltages or the constraint grid, differs from what the fresh run writes, so that a file of another corner or grid is never mixed in. Without LIB_CELLS every cell is characterised as before.

The checks of our own
---------------------

================================  ===========================================================================
test file                         what it checks
================================  ===========================================================================
``tests/test_characterise.py``    Crossings, delays and slews of synthetic ramps just past and just short of each threshold, on both edges. The constraint rule just either side of half way and of the settled level. The bisection to within its step for boundaries of both signs, and its failures. The slowest run and the largest constraint and capacitance in both orders. A garbled and a short data file. Two hand-written decks, which use none of the characteriser's code, check the committed tt file. pfal_buf's PCK to Y rise must agree within 2%, and the setup of A rising must lie between the last working and the first failing point of a sweep in steps of 0.5 ps, with 1 ps to spare on the safe side. A third deck gives the residue figures above. For ``--recharacterise``, a fresh run equal to the committed file gives that file back, only the named cell's group changes, the other cells' unsettled runs stay, and a missing committed file, one that lacks a cell or its template, one of another corner, a garbled one and an unknown cell name all fail. The limit from the larger fanout in both orders, every output's max_capacitance in both committed files against the rule and the last load against it, and a pin capacitance that is garbled, not a number or missing.
``tests/test_verilog_timing.py``  the shared range of two corners in both orders, corners that share nothing, a missing arc, the rewriting of a model, and that the committed models carry the committed numbers.
``tests/test_gate_models.py``     x for a change just inside the setup window and the hold window, and the value for one just outside, for every logic cell.
``tests/test_generators.py``      PCK as an input in the LEF view of every logic cell and as INOUT in the tap and the filler.
================================  ===========================================================================

Results
-------

These tables come from ``python -m herecov.sim.characterise --report``, which reads the committed Liberty files. A setup or hold is the larger of the data pin's rise and fall.

.. include:: characterisation_figures.rst
