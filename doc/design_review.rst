Design review
=============

The plan had two reviews before any design work and one after the first cells landed. The first found twelve faults, numbered as in the plan's design review record. The second added four cases, numbered 5.1 to 5.4 after the issue that brought them. The third found four more, numbered 13 to 16 as in the plan's record, and the fourth, on the energy-sizing plan, five more, numbered 17 to 21. These tables keep each one with what the library does about it and what covers it today. "Not built yet" means the part that would carry the fix has not landed, and ``signoff/pending`` lists it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 30 26

   * - no.
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - A pfal_buf chain at ss and 1 GHz loses a 0 after a 1, because the old high rail keeps a residue of about abs(Vtp) through the wait quarter.
     - Benches drive data that changes after runs of the opposite value and check every stage. Each family states its highest working frequency per corner. Points above it are listed misses.
     - The schematic sizing run of ``doc/sizing.rst``, whose data change after runs of one to three, found no width set that follows the data at ss and 1 GHz. ``tests/test_sizing.py`` reruns its recommended point at tt and 100 MHz against the document, and gives the stage checker data whose bit changes every cycle, with a dip inside one judged window and worse holds first and last. ``tests/test_hand_checks.py`` compares that point's delivered energy with a hand estimate. The pipeline bench of ``doc/operating_range.rst`` runs every central cell on its extracted netlist with data that changes after runs of the opposite value, judges every hold and states each cell's highest working frequency per corner. In ``signoff run`` the rows pipeline_pfal_buf_mismatches, pipeline_pfal_xor2_mismatches and pipeline_pfal_maj3_mismatches demand no miss at each cell's stated frequency at tt and ss.
   * - 2
     - serious
     - A DCDB chain loses data changes at 500 MHz and 1 GHz, because its low rail sits at VDC plus the diode threshold.
     - The same frequency statement per VDC and corner, with dcdb_buf drivers and toggling data. DCDB cells state their output swing per corner.
     - dcdb_xor2 states its swing in ``signoff/herecov.toml`` from the four-phase run of ``doc/dcdb_xor2_swing.rst`` at 100 MHz with VDC at 0.25 V. ``tests/test_dcdb_swing.py`` reruns that run at tt and ss and checks that every hold tells 0 from 1 and that the stated levels keep 10 mV from the fresh levels. ``tests/test_swing.py`` checks that the swing reader keeps the worst hold, and ``tests/test_hand_checks.py`` compares the highest 0 with VDC plus the foot's threshold. At ss the run leaves 148 mV between the highest 0 and the lowest 1 of the redrawn cell, and the stated levels, set on the first layout, leave 4 mV, which ``signoff/pending`` lists as unmet. The pipeline bench of ``doc/operating_range.rst`` states dcdb_xor2's highest working frequency per corner and VDC, as a gate between DCDB drivers, as a six-stage cascade and into a pfal_buf, and ``doc/dcdb_study.rst`` gives the sizes tried. In ``signoff run`` the rows pipeline_dcdb_xor2_mismatches, pipeline_dcdb_xor2_highest_zero and pipeline_dcdb_xor2_lowest_one judge it at 100 MHz, and all three are met. The drivers are dcdb_xor2 stages with B at 0, since dcdb_buf is not drawn yet.
   * - 3
     - serious
     - A DCDB low level is above the input threshold of a kit latch.
     - Every DCDB path ends in a pfal_buf before any static kit cell.
     - The pipeline bench runs dcdb_xor2 into a pfal_buf at ss over the frequencies of ``doc/operating_range.rst``, and the routed block ends both of its DCDB paths in a pfal_buf. The top is not built yet.
   * - 4
     - serious
     - A Via1 on the VSS rail put its Metal2 pad 0.17 um from the VDC rail.
     - VDC is 0.20 um wide at y 0.52 um to 0.72 um, and the track at y 1.05 um takes only the narrow Via1. The lowest signal pins, the input bars of the logic cells, start at y 1.69 um, above the lowest pin track at 1.47 um.
     - ``violations()`` in the template, with a case just past Mn.b in ``tests/test_template.py``, and ``signoff`` drc on every cell and on the routed block of ``doc/block.rst``, whose VSS straps land a Via1 on every VSS rail.
   * - 5
     - serious
     - The kit's ntap1 draws nBuLay, and taps of adjacent rows on different phases would break NBL.c.
     - pfal_tap draws its n-well tie without nBuLay.
     - ``signoff`` drc and lvs on pfal_tap, and drc on herecov_stack, where taps of two phases stand at the same x in adjacent rows. ``signoff`` routed compares every transistor's body in the routed block of ``doc/block.rst``, where pfal_tap is the only tie of each well.
   * - 6
     - serious
     - ``signoff`` abuts cells only in rows that share rails, so the R0-on-R0 joint had no DRC before the block.
     - The herecov_stack slice of two R0 rows on different PCK nets.
     - ``signoff`` drc and lvs on herecov_stack, which holds every row cell built so far (pfal_tap, pfal_fill, pfal_buf, pfal_xor2, pfal_maj3 and dcdb_xor2), with its bench showing that each row runs from its own phase. The routed block of ``doc/block.rst`` stacks eight R0 rows on four phases and passes the kit's DRC and LVS.
   * - 7
     - serious
     - PCK table indices written as full ramps make ``signoff`` simulate slower edges than meant.
     - PCK indices are 20% to 80% slews, from 150 ps to 1.5 ns.
     - ``herecov/sim/characterise.py`` drives a straight PCK ramp whose 20% to 80% time is the index, from 150 ps to 1.5 ns, and ``signoff`` arcs compares each delay and slew table of ``lib/herecov_tt.lib`` and ``lib/herecov_ss.lib`` with its own runs of that ramp, at a grid point and at every sharp bend (``doc/characterisation.rst``).
   * - 8
     - serious
     - The 256-pair adder check as one transient takes about 24 minutes.
     - Eight parallel runs of 32 pairs, and CI prints each stage's wall time.
     - ``.ci/run`` prints each stage's wall time. The adder is not built yet.
   * - 9
     - serious
     - The static reference row passes or fails by the choice of C, load and side input.
     - The stimulus is fixed, and C is the sum of every fully swinging net's capacitance, listed in the report, plus the load.
     - Not built yet.
   * - 10
     - serious
     - ``signoff`` logic fails the tie's constant LO output.
     - LO is declared a constant and checked in the pipeline bench.
     - Not built yet.
   * - 11
     - moderate
     - ngspice exits 0 after an aborted transient, so a check on truncated data can pass. A relative tolerance divides by about zero on small figures.
     - Run readers fail on an aborted transient, a failed measure, an ngspice error, a short stop time or a wrong cycle count. Energy figures agree within 1% of each figure, or both stay below 0.01% of the delivered PCK energy.
     - ``herecov/sim/runs.py`` with ``tests/test_runs.py``, which has an aborted log, a failed measure, a waveform cut one step short, a garbled number, a missing column and a non-zero exit with a clean log. ``runs.run`` refuses a transient that no ``stop after`` step count bounds, and every committed bench carries one. The sizing study compares its numpy energies with ngspice's own integration. The missing VDC vector and the step-halving test come with the energy study, which is not built yet.
   * - 12
     - moderate
     - With vector lists, ``signoff`` does not simulate setup and hold, so a wrong constraint passes.
     - Our own constraint bench, and a planted fault that shrinks setup.
     - The logic cells have no vector lists now, so ``signoff`` arcs simulates the setup and hold of every true input at tt and ss, at PCK and data slews of 150 ps: the cell must work at the table value and be disturbed 30% short of it. No bench of our own is needed for it. ``tests/faults/short_setup.patch`` makes the characteriser write every setup 30% of its size short, and its [[fault]] entry demands that arcs fail. ``tests/test_characterise.py`` compares one setup of the committed tt file with a hand-written sweep.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - no.
     - failing case
     - what we do
     - status
   * - 5.1
     - All shuttle structures share one set of PCK pads, so the pads show only their summed energy, and the static chain shares VDD with the rest.
     - Each chain and array gets its own PCK pads, one unloaded PCK set measures pad loss, and the static reference chain gets its own supply pad.
     - Not built yet. The rule stands in the top's pending row.
   * - 5.2
     - A vector order in which every change comes from the strongest vectors lets a cell pass at a frequency where its weaker vectors lose data, and a frequency found per family can overstate a cell's.
     - Every vector follows at least two cycles of the opposite value at each judged output, and the highest frequency is stated per cell as the lowest over its vectors.
     - The pipeline bench puts every vector of each cell right after two cycles of the opposite output, which ``tests/test_pipeline.py`` checks for every cell, and states each cell's highest working frequency as the highest at which all its vectors hold (``doc/operating_range.rst``). In ``signoff run`` the pipeline bench's spec rows judge that order. The logic cells have no ``signoff`` vector lists since the characterisation (``doc/characterisation.rst``).
   * - 5.3
     - The flip-flop model keeps a PCK1 output until the next PCK1 rise, so a gate on PCK3 or PCK4 fed straight from PCK1 samples a valid bit in Verilog and loses it in silicon.
     - The Verilog model returns its outputs to null on the fall of PCK, and gives x when an input leaves null and its sampled value while PCK is high, or changes within the setup window before the rise or the hold window after it. We tried x from the fall of PCK, as the case suggested, but then the next stage of a correct chain took that x for a fighting input and lost its data. The windows come from the characterised setup and hold.
     - Fixed in ``verilog/pfal_buf.v`` and the models of the other gates. ``tests/test_gate_models.py`` puts pfal_xor2, pfal_maj3 and dcdb_xor2 through every vector, a flipped input, a change on either side of the hold window and both rails high. ``tests/test_verilog_models.py`` shows that a gate fed straight from PCK1 on PCK3 or PCK4, a flipped input and both rails high give x, that a correct chain over all four phases keeps its data, and that the phase-error case catches a model without the hold window or without recovery on the fall. The models now carry a specify block from the Liberty views, and the setup and hold windows as the parameters SETUP and HOLD, written by ``herecov/sim/verilog_timing.py``. ``tests/test_gate_models.py`` shows x for a change just inside either window and the value for one just outside, for every logic cell.
   * - 5.4
     - The tester can flip a data pad while the first stage's PCK is high, which makes its tree fight the latch.
     - Each data input is retimed by a kit flip-flop whose outputs change only in the first stage's wait quarter, and one pad-to-pad path is simulated at tt and ss.
     - Not built yet. The rule stands in the top's pending row.

Review of the revised plan
--------------------------

The plan's design review record adds a second turn, worked on the first landed cells' extracted netlists and in OpenROAD. Its findings keep the record's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - no.
     - failing case
     - what we do
     - status
   * - 13
     - Setup of a PFAL input is negative. pfal_buf still takes a new value 9 ps (tt, 150 ps slew) to 275 ps (ss, 1.5 ns slew) after PCK crosses 50%, so a setup fault written as a factor of 0.7 moves setup the safe way, and a bench that demands failure at 0.7 of the setup fails a correct library.
     - The characteriser keeps the signs of setup and hold as the cell has them, states the level at which the losing rail sits while an input fights the latch in hold, and the planted setup fault makes the library optimistic, allowing data later than the cell takes it.
     - ``herecov/sim/characterise.py`` writes setups and holds with their signs: every setup at PCK and data slews of 150 ps is negative. ``doc/characterisation.rst`` states the fight level, 0.26 V to 0.29 V at tt and 0.23 V to 0.26 V at ss for the PFAL cells. ``tests/faults/short_setup.patch`` subtracts 30% of the size of every setup, and ``signoff`` arcs must find the cell failing at the written setup.
   * - 14
     - With no vector list, ``legal`` keeps the inputs out of the null state, so ``signoff`` never shows the reduced DCDB swing that null inputs cause, and a DCDB cell whose four-phase levels no longer separate would pass.
     - Four-phase timing and the DCDB levels are judged by our own four-phase runs. No logic cell has a ``signoff`` vector list any more, so ``signoff`` logic and arcs see only valid inputs, and dcdb_xor2 no longer needs ``step_ns``.
     - The pipeline bench runs in ``signoff run`` as one [[bench]] per logic cell, with null inputs, four-phase timing and the order of case 5.2. Its binding rows pipeline_CELL_mismatches demand no miss at the cell's stated frequency at tt and ss, and pipeline_dcdb_xor2_highest_zero and pipeline_dcdb_xor2_lowest_one hold dcdb_xor2's levels to the stated ones. ``tests/test_dcdb_swing.py`` still reruns the swing of dcdb_xor2 with ideal inputs.
   * - 15
     - ``tapcell -distance 18`` in R0 rows places no tap at the row end, so the last stretch of a row can exceed the 20 um of LU.a and LU.b.
     - The block gets end taps, and its flow checks the largest distance from any device to a tap of its own row from the DEF before DRC.
     - ``tapcell`` in ``block/flow.tcl`` puts pfal_tap at both ends of every row, and ``block/taps.py`` checks the placed DEF of the routed block before DRC. ``tests/test_taps.py`` fails a device 20.005 um from its nearest tap and passes one at 20 um.
   * - 16
     - One VDC pad serving both DCDB structures of the top shows only the sum of their VDC energy.
     - Each DCDB structure of the top gets its own VDC pad, able to sink current.
     - Not built yet. The rule stands in the top's pending row, beside cases 5.1 and 5.4.

Review of the energy-sizing plan
--------------------------------

The record's third turn reviewed the plan to size every tree for energy and to draw every gate from a description. Its cases were worked on the landed extracted netlists with widths edited in copies.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - no.
     - failing case
     - what we do
     - status
   * - 17
     - Sizing against 1 fF of wire per rail picks a pfal_buf with 0.30 um trees whose chain loses 42 of 72 holds with 2 fF. The first routed block had about 3.5 fF per rail.
     - Every stated frequency and every sizing choice holds at the stated wire load of 4 fF per output rail, which the Liberty views give in max_capacitance together with the fanout the bench hangs on the output. The block flow checks every routed rail against it. The energy grid keeps 1 fF and gives the stated load beside it.
     - ``herecov/sim/pipeline.py`` puts 4 fF on every stage output, and ``tests/test_pipeline.py`` checks it in the deck. The sweep of ``doc/sizing.rst`` judges every size at 4 fF. ``tests/test_characterise.py`` checks every output's max_capacitance in both Liberty files against the rule. ``block/rails.py`` checks every rail of the routed block after OpenRCX at tt and ss, and ``tests/test_block_rails.py`` fails a rail just past its limit. Every rail of ``doc/block.rst`` is within its limit. In ``signoff run`` the rows pipeline_pfal_buf_mismatches, pipeline_pfal_xor2_mismatches and pipeline_pfal_maj3_mismatches judge each cell at that load as a gate and as a chain at tt and ss.
   * - 18
     - The chain bench held every other input at 0, so pfal_maj3 could not form a chain and a pfal_fa chain would never switch its carry latch.
     - Each cell names the constants that make it a buffer. pfal_maj3 passes A with B at 0 and C at 1, and pfal_fa is to be chained from CO to CI with A at 1 and B at 0.
     - ``CHAIN_CONSTANTS`` in ``herecov/sim/pipeline.py``. ``tests/test_chains.py`` takes pfal_maj3's constants, refuses two sets that do not pass A on and a set that leaves an input out. The signoff row pipeline_pfal_maj3_mismatches judges the pfal_maj3 chain at tt and ss. pfal_fa is not built yet.
   * - 19
     - No DCDB size meets the energy rule, a narrower DCDB tree raises the low rail of a chain's high-foot stages, and the gate bench only ever judged the cell in the low-foot position.
     - DCDB trees are never narrower than the widths that hold as a gate at ss and never take a PFAL width. They are judged as a gate at tt and ss, with the driver stage judged too, and as a chain at tt with VDC at 0.25 V. The ss chain stays a pending row with its shortfall.
     - dcdb_xor2 keeps 1.05 um trees. ``tests/test_pipeline.py`` checks that a DCDB gate judges its drivers and that its chain runs at tt only. In ``signoff run`` the rows pipeline_dcdb_xor2_mismatches, pipeline_dcdb_xor2_highest_zero and pipeline_dcdb_xor2_lowest_one judge the gate with its drivers at tt and ss, the chain at tt and the gate into a pfal_buf. The chain at ss loses data in ``doc/operating_range.rst``, and its rows stand in ``signoff/pending``. The sweep of dcdb_buf from 0.50 um upward waits for dcdb_buf.
   * - 20
     - With twelve cells the energy grid and the characterisation would grow about threefold and CI would pass 60 minutes.
     - PFAL cells' energy runs at one VDC, one PFAL cell at two to show that the rail's coupling stays below 0.01% of the delivered energy, and the short-setup fault characterises one cell.
     - ``herecov/sim/energy.py`` runs the PFAL cells at 0.25 V and pfal_xor2 also at 0.1 V, and ``python -m herecov.sim.energy coupling`` fails ``make energy`` when any figure differs by 0.01% of the delivered energy or more (``tests/test_energy.py``). The short-setup fault builds with ``make lib-views LIB_CELLS=pfal_buf``. ``.ci/run`` prints every stage's wall time, and the README gives those of the last run.
   * - 21
     - A pfal_fa at a third of a kit adder of about 23 fJ needs at most 7.7 fJ, and its trees put it at 7.3 to 9 fJ.
     - The goal stands, and the estimate is printed beside the measured figure.
     - Not built yet. pfal_fa has its row in ``signoff/pending``.

