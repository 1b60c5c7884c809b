Energy per cycle
================

This page gives the energy that each logic cell of the library takes from its power clock per cycle, on the netlists that ``signoff extract`` writes, at tt and ss and at 100 MHz, 500 MHz and 1 GHz. DCDB cells run with VDC at 0.1, 0.2, 0.25 and 0.3 V, and PFAL cells at the library's 0.25 V. These are the figures the shuttle is meant to confirm in silicon. Beside them stand the checks that make us trust them, the kit's static XOR as a reference, and the DCDB-PFAL paper's own figures.

The bench
---------

``herecov/sim/energy.py`` runs each point in the four-phase pipeline bench of ``doc/operating_range.rst``. The cell under test is the only stage on PCK2, between driver stages on PCK1 and a load stage on PCK3, and it has a VDC source of its own. PCK2 and that VDC source therefore carry the cell's energy and nothing else. The energy of a stage includes charging the next stage's inputs and 1 fF of wire on each output rail, and leaves out its own inputs, which its drivers charge.

Every stage carries the junction of its n-well to the substrate, which Magic's extraction leaves out. ``doc/nwell.rst`` explains how ``herecov/sim/nwell.py`` builds it from the drawn well and the kit's diode cards of the isolbox's outer junction. The energy points run at a quarter of the pipeline bench's time step, a four-hundredth of a period. The time-step test below shows why.

The data are those of the pipeline bench. Every input vector of the truth table comes right after two cycles of the opposite output, and two settling cycles come first. The energy is integrated over every whole cycle of that pattern after the settling cycles, which is 6 cycles for pfal_buf, 12 for the XOR cells and 24 for pfal_maj3. Each cycle runs from the start of PCK2's wait quarter to the start of the next one, where PCK2 is at 0 V. A point at which the cell loses data in any hold, as the pipeline bench judges it in the same run, gives no energy figure and stands in the tables as a miss.

For each cycle the report gives four figures, in joules per cycle:

=========  ============================================================================================
figure     what it is
=========  ============================================================================================
delivered  the integral of the positive part of PCK2's power, -v i
recovered  the integral of its negative part, as a positive number
net        the integral of PCK2's power, which is delivered less recovered
VDC        the integral of the VDC source's power with its sign, negative where charge flows into VDC
=========  ============================================================================================

VDC stands apart, because charge that flows into the VDC source is lost in a real regulator. Where we add VDC to the net energy below, we add its size.

ngspice computes the integrals itself. It keeps a running integral of each power by the trapezoid rule on its own time points and reads it at the edges of every cycle. We tried its ``meas ... integ`` first. In that trial it strayed from the trapezoid rule on the same points by about 1e-4 of each part, which becomes 1e-3 of the net energy of a cell that recovers 90%, so we no longer use it.

Checks of the figures
---------------------

**Recomputation.** ngspice writes the raw vectors of PCK2 and of the cell's VDC source at its own time points, with no interpolated output grid. ``herecov/sim/recompute.py`` reads that binary file with its own reader, shares no code with the report, and integrates every cycle again in numpy. It takes the power as linear between time points and splits each step where the power crosses zero, where ngspice clips each sample. Every figure of every cycle, and every mean, must agree within 1% of its value, or else both must lie below 0.01% of that cycle's delivered PCK energy, as the VDC energy of a PFAL cell does. A missing vector, a cut file, a value that is not finite, a cycle missing from the report and a garbled record all fail. ``make energy`` runs it on the whole grid.

**Hand check.** ``tests/test_energy.py`` puts an ideal 1 kOhm and 100 fF on PCK2 and pushes 1 uA into the VDC source. Each ramp of length T loses C V^2 (RC/T)(1 - (RC/T)(1 - e^(-T/RC))), so delivered, recovered and net energy have closed forms, and the VDC energy must be -0.25 V times 1 uA times the period. The report and the recomputation both land within 1% of them. ``doc/hand_checks.rst`` compares pfal_buf's delivered energy with a hand sum of the capacitance it charges.

**VDC coupling.** Only DCDB cells connect to VDC. In a PFAL cell the VDC rail of the row template passes through on Metal2 and reaches the cell's nets through wiring capacitance alone, so the grid runs PFAL cells at 0.25 V only and halves its runs. pfal_xor2 also runs at 0.1 V, the farthest value of the DCDB sweep from 0.25 V, at every corner and frequency. ``python -m herecov.sim.energy coupling``, which ``make energy`` runs after the recomputation, compares the two points. It fails when delivered, recovered, net or VDC energy differs between them by 0.01% of the smaller delivered energy or more, when a point is missing, has failed or is garbled, when the cell loses data at one VDC only, and when no corner and frequency has figures at both. Where the cell loses data at both values there is nothing to compare, and the table says so. The recomputation covers the 0.1 V points too. At every point with figures at both values, ``make energy`` gives the same delivered, recovered and net energy to the last bit. A rail at a steady voltage drives no current through linear wiring capacitance, so only the VDC energy moves, as the rail's voltage times the small charge that crosses it in a cycle.

**Time step.** At pfal_buf, tt, 100 MHz and VDC 0.25 V, halving the time step must move delivered, recovered and net energy by less than 0.5%. We test there because pfal_buf's net energy is the smallest share of its delivered energy of all points, so an error in the delivered energy weighs most in it. ``python -m herecov.sim.energy step``, which ``make energy`` runs, gives both figures. At the pipeline bench's own step, halving it moves that net energy by 0.68%. At a quarter of that step, which the grid uses, halving it moves the net energy by 0.29%.

**Sign fault.** ``tests/faults/energy_sign.patch`` drops the minus sign that turns the negative part of the power into recovered energy. signoff's faults check applies it to a copy of the project and runs ``tests/test_energy.py``, which must fail, and does, in the hand check and in the recomputation of one grid point.

Results
-------

The tables come from ``make energy``, which runs ``python -m herecov.sim.energy grid``, the recomputation on every measured point and the coupling check, followed by ``make energy-table``. The figures are per cycle of the power clock, which is one evaluation of the cell. Every miss is a point where the pipeline bench found the cell losing data in the same run, and ``signoff/pending`` lists them. The last table gives the coupling check's largest difference between pfal_xor2 at 0.25 V and at 0.1 V at each point, as a share of the delivered energy.

.. include:: energy_table.rst

PFAL cells
~~~~~~~~~~

The energy sizing of ``doc/sizing.rst`` narrowed the trees of pfal_xor2 and pfal_maj3 and widened the latch PMOS of pfal_buf, and the grid above runs the resized cells. At tt and 100 MHz pfal_buf takes 0.455 fJ, pfal_xor2 1.939 fJ and pfal_maj3 3.557 fJ, against 0.448, 3.84 and 7.90 fJ for the first-drawn cells. The issue that asked for the sizing expects at most 0.45, 2.4 and 5.0 fJ. pfal_xor2 and pfal_maj3 meet that, and pfal_buf misses it by 0.005 fJ, because every narrower pfal_buf loses data at ss at its stated 500 MHz with 4 fF per rail (``doc/sizing.rst``). The expected-energy table of ``doc/sizing.rst`` gives the same three beside their figures at the stated 4 fF of wire.

The figures of this paragraph were measured on the first-drawn cells and are kept for what they show. A probe on the first extracted netlists, before the n-well junction was in the bench, found 0.48 fJ net of 4.99 fJ delivered for pfal_buf, 3.9 fJ net with 63% recovered for pfal_xor2 and 7.9 fJ with 53% recovered for pfal_maj3, all at tt and 100 MHz. ``python -m herecov.sim.energy well`` ran the three cells at that point without the junction and with it. Without it our bench gave 0.45 fJ of 4.95 fJ, 3.84 fJ with 63% recovered and 7.89 fJ with 53% recovered, so it reproduced the probe. The n-well junction added 2.0 fJ to the delivered and the recovered energy of pfal_buf, 4.0 fJ to those of pfal_xor2 and 5.5 fJ to those of pfal_maj3, and less than 0.01 fJ to the net energy of each. The well follows PCK through no resistance in our model, so nearly all of its charge comes back. In silicon the well charges through its own resistance to the nearest tap, which neither the extraction nor the model holds.

Net energy has a part that grows with frequency, which is the adiabatic loss in the channel resistances, and a fixed part that does not. The table of fixed and adiabatic parts fits a straight line through 100 and 500 MHz. On the resized cells the fixed part is 62% of pfal_buf's net energy at 100 MHz and 81% and 89% of pfal_xor2's and pfal_maj3's at tt, where the first-drawn cells had 61%, 89% and 95%. ``python -m herecov.sim.energy nodes`` ran the first-drawn pfal_xor2 at tt and 100 MHz with its output rails and inner nodes written out, and averaged them over the pattern where PCK2 peaks and where it has fallen again. The high output rail followed PCK2 down only to 0.32 V, where the latch PMOS turns off, and pfal_buf has the same latch, so this is where its fixed part comes from. The inner node of the evaluating side of the tree reached 0.82 V at the peak, a threshold under the input's 1.20 V. When PCK2 had fallen it still held 0.28 V, because the inputs are back at 0.06 V by then and have cut the tree off from PCK2, so that charge never returns to PCK. pfal_xor2 has two such nodes and pfal_maj3 more. That fixed part scales with the tree's capacitance, which is what the sizing took away.

DCDB against PFAL
~~~~~~~~~~~~~~~~~

The DCDB-PFAL paper reports its cells at 65 nm with a 1 V power clock, and finds that the DCDB version takes less power than the PFAL one at every VDC from 0.1 to 0.3 V, with a minimum near 0.25 V, and that its inverter takes 48% less power (section 4). The table above prints the paper's XOR/XNOR figures of its table 5 beside ours, converted to energy per cycle. Its pfal_xor2 column holds the cell's figure at 0.25 V in every row, since the coupling check shows that VDC does not change it. They are never pass marks, and the paper's inverter has no counterpart here until dcdb_buf is drawn.

Our dcdb_xor2 saves nothing against pfal_xor2. It keeps its 1.05 um trees, since DCDB trees are not sized for energy (``doc/sizing.rst``), so beside the resized pfal_xor2 it takes about twice the energy, 1.95 to 2.00 times at tt and 100 MHz and 2.04 to 2.10 times at ss. At 500 MHz and 1 GHz it loses data, and at ss with VDC 0.3 V the stated levels cross. The grid judges the cell under test only, as its rule says. Its VDC energy is negative at every point with a figure, so its feet return charge into VDC, which a regulator would have to sink.

A probe on the first-drawn cells found a six-stage chain of dcdb_xor2 taking 29% to 53% more than the same chain of pfal_xor2, each stage used as a buffer with B at 0. ``make chains`` runs both chains at tt and ss with every VDC, at 100 MHz, each stage with its own PCK and VDC source, and integrates every stage again in numpy. On the resized pfal_xor2 and the drawer's dcdb_xor2, at tt the dcdb_xor2 chain takes 4.53 fJ per stage and cycle with VDC at 0.25 V and 4.56 fJ at 0.3 V, against 1.92 fJ for the pfal_xor2 chain, which is 2.4 times as much. The first-drawn pfal_xor2 chain took 3.17 fJ, and dcdb_xor2 44% and 45% more than that. That is the nearest figure we have to the paper's inverter, whose DCDB-PFAL version takes 48% less than its PFAL one. At ss with VDC 0.25 V the dcdb_xor2 chain now holds with 1 fF per rail and takes 4.66 fJ against 1.96 fJ. At VDC 0.1 V at tt, and at 0.1, 0.2 and 0.3 V at ss, it loses data and gives no figure. The DCDB chain's energy alternates from stage to stage, 5.3 fJ in the odd stages and 3.7 to 3.8 fJ in the even ones at tt and VDC 0.25 V, where the PFAL chain varies by less than 10%. ``make chains`` also gives each DCDB stage's foot voltage, averaged over the judged part of its hold quarters, and the feet alternate too, 0.61 to 0.62 V in the odd stages and 0.36 to 0.37 V in the even ones. A foot under VDC floats, since both diode-connected devices are then off, so a stage's foot and low rail follow from how much charge the stage before left on its inputs, and the chain settles into a pattern that repeats every two stages. The stages with the high foot are the dear ones. Why they take 1.5 fJ more we have not traced, and ``signoff/pending`` keeps that open.

Against the kit's own XOR
~~~~~~~~~~~~~~~~~~~~~~~~~

``herecov/sim/kit_comparison.py`` runs pfal_xor2 and the kit's sg13g2_xor2_1 on the same 40 random vectors, with the seed fixed, in one ngspice run at 100 MHz. pfal_xor2 sits in the pipeline bench between pfal_buf stages. sg13g2_xor2_1 takes the same vectors through two sg13g2_buf_1 drivers and drives one input of a second sg13g2_xor2_1 and the same 1 fF of wire, from a VDD source of its own. Both cells come from ``signoff extract``. The figure of each is its net energy per evaluation, from PCK2 for pfal_xor2 and from VDD for the kit cell, and numpy integrates both again from the raw vectors. The table comes from ``make energy-table``, which runs ``python -m herecov.sim.kit_comparison --write doc/kit_comparison_table.rst``, and ``make energy`` runs the same comparison in CI.

.. include:: kit_comparison_table.rst

The resized pfal_xor2 takes 32% of the kit cell's energy at tt and 40% at ss on equal work, a saving of 68% and 60%. The first-drawn cell took 63% and 72%. The kit cell's energy has no n-well junction of ours in it, and pfal_xor2's includes its own.

.. include:: static_reference.rst

.. include:: second_opinion.rst

Energy on both netlists
~~~~~~~~~~~~~~~~~~~~~~~

At the time-step test's point moved to pfal_xor2, tt, 100 MHz and VDC 0.25 V with the n-well junction, ``python -m herecov.sim.second_opinion energy`` runs the energy bench once on the Magic netlist and once with pfal_xor2's klayout-pex netlist, and the recomputation agrees with both.

===========  ==============  ==============  ========
netlist      delivered (fJ)  recovered (fJ)  net (fJ)
===========  ==============  ==============  ========
Magic        11.680          9.741           1.939
klayout-pex  10.939          9.434           1.505
===========  ==============  ==============  ========

On the klayout-pex netlist the resized pfal_xor2 takes 22.4% less net energy, where the first-drawn cell took 10.8% less. That is what its smaller output and inner-node capacitance gives, since most of the net energy is the fixed part that those nodes keep, and the difference is almost all the sidewall coupling, which klayout-pex counts at half of Magic's value. Until that count is settled, the energy figures of this page rest on Magic's, which is the netlist signoff judges.
