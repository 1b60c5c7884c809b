Operating range
===============

This page gives the highest power-clock frequency at which each central cell still follows its data in four-phase operation, per corner and, for the DCDB cell, per VDC. The figures come from the extracted netlists that ``signoff extract`` writes.

The bench
---------

``herecov/sim/pipeline.py`` puts the cell under test on phase 2 of a four-phase pipeline. Each of its input pairs comes from a driver stage on phase 1, which takes ideal dual-rail trapezoids on phase 0, and its output pair drives a load stage on phase 3. The drivers and the load are pfal_buf for a PFAL cell. A DCDB buffer is not drawn yet, so for dcdb_xor2 they are dcdb_xor2 stages with B held at 0, whose B_b rail follows the phase before them. Every stage output carries 4 fF of wire beside the next stage's inputs. That is the library's stated wire load, a little above the 3.5 fF per rail of the first routed block, whose 593 um of signal wire serve about 30 rails. The Liberty views give it as max_capacitance, and the energy grid of ``doc/energy.rst`` keeps the 1 fF of an abutted chain. PCK of each phase is an ideal trapezoid whose ramps take a quarter of the period, at the corner's supply.

The data put every input vector of the cell right after two cycles of the opposite output (design review case 5.2). The expected value of every hold comes from the cell's Verilog model, which Icarus runs on the same vectors in four-phase order, so a wrong model shows up as a miss. In chain mode six stages of the same cell, used as buffers, follow data that changes after runs of up to three equal bits, and every stage is judged. Each cell names the constants that make it a buffer. The exclusive ORs pass A with B at 0, and pfal_maj3 passes A with B at 0 and C at 1, since the majority of A, 0 and 0 is always 0. In a DCDB gate the driver stages are judged too. A chain alternates between stages whose foot sits high and stages whose foot sits low, and the cell under test always sits where it is low, so only the drivers show the other position.

We judge the second half of every hold quarter after two settling cycles, as the sizing study does. A full-swing output must keep its high rail at 90% of the PCK peak or more and its low rail at 10% of the peak plus 0.10 V or less. A DCDB output must stay within the levels that ``signoff/herecov.toml`` states for it, evaluated at the run's VDC. At ss with VDC 0.3 V those levels cross, since VDC + 0.44 V lies above the supply less 0.386 V, so dcdb_xor2 has no stated swing there and every such point counts as a miss. A hold that breaks its limit is a miss, and a run that cannot be judged, such as an aborted transient, a short waveform or a model that gives x, is a failed run and never a pass. The highest working frequency of a series is the highest frequency below its first miss. Each run has its own folder under ``build/pipeline`` and one ngspice thread, and the runs share the machine's cores.

Results
-------

The sweep ran at 100 MHz, 200 MHz, 500 MHz and 1 GHz, with three more points between the last frequency that works and the first that fails, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), and for dcdb_xor2 at VDC 0.1, 0.2, 0.25 and 0.3 V. The tables come from ``make bench``, which runs ``python -m herecov.sim.operating_range`` and writes them to ``doc/operating_range_table.rst``. Every point at which a cell loses data stands in ``signoff/pending``.

.. include:: operating_range_table.rst

In ``signoff run``, the [[bench]] of each logic cell runs it at its stated frequency as a gate and as a six-stage chain at tt and ss, and binding [[spec]] rows demand no miss, and for dcdb_xor2 levels within the stated ones. dcdb_xor2 runs as a chain at tt only, because no DCDB size in ``doc/dcdb_study.rst`` holds a chain at ss, and as a gate into a pfal_buf at both corners.

Where the figures hold
~~~~~~~~~~~~~~~~~~~~~~

The highest working frequencies, and the stated frequencies among them, hold at tt and ss only. With a PCK peak of 1.08 V the cells are slower cold than at 125 C. The old high rail keeps a residue of about abs(Vtp) through the wait quarter, the residue grows as the die cools, and the new tree has to overcome it on the lower ramp. A slow die at 1.08 V and 25 C therefore loses data in every PFAL cell at its stated frequency.

They also assume that the four phases come exactly a quarter period apart, as the bench drives them. At ss a small skew on one phase already loses data at the stated frequencies.

dcdb_xor2's gate frequencies above its stated 100 MHz, into pfal_buf too, hold for the bench's data order only, in which the two cycles before each vector carry its two opposite vectors in turn. Another order of the same vectors loses data at those points. It holds one opposite vector for both cycles, which also puts every vector after two cycles of the opposite output, and with a dcdb_xor2 load stage it loses data at the table's highest working frequencies at ss and at tt with VDC 0.3 V. At 100 MHz every order follows.

.. include:: dcdb_study.rst
