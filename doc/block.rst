First routed block
==================

The block places and routes every row cell of the library in OpenROAD, so that ``signoff`` can judge the cells in a real layout with the kit's DRC and LVS. It is a test block, not the 4-bit adder of the plan, and its flow is the one the adder will use.

The design
----------

``block/netlist.py`` writes the structural netlist ``build/block/herecov_block.v``. It is generated from a table of stages and never synthesised.

Each output drives one cell input or one port, because the pipeline bench proves every output with one fanout (``doc/characterisation.rst``). Where a value is needed twice, the table makes it twice, on a branch of pfal_bufs from the data input D. A branch is named after the input it ends at, so xor_1_a_1 to xor_1_a_4 carry D round the four phases into A of xor_1, one cycle late. D is a port and may feed any number of inputs, since what drives it lies outside the block. Whatever an output port reaches outside the block must be the input of a PFAL stage on the next phase, as for every output (``doc/characterisation.rst``).

The table was laid out when B of pfal_xor2 and dcdb_xor2 and A and B of pfal_maj3 took about 4 fF each, before the energy sizing of ``doc/sizing.rst`` narrowed the PFAL trees. That left a pfal_buf about 1 fF of wire for such an input, too little to reach a neighbouring row with any margin. So the table hangs these inputs on D, on a dcdb_xor2, whose limit covers its own B with the whole wire load, or, for maj_1, on maj_0 and xor_2. maj_0 is a pfal_maj3 with D on all three inputs, which passes D on with the limit of a pfal_maj3. xor_2 leaves about 2 fF of wire to B of maj_1.

==================  ==========  ======  =====================================================
instance            cell        phase   inputs
==================  ==========  ======  =====================================================
chain_1 to 8        pfal_buf    1 to 4  D, then the stage before, twice round the phases
xor_1               pfal_xor2   1       xor_1_a_4 and D
maj_0               pfal_maj3   1       D on A, B and C
xor_2               pfal_xor2   1       xor_2_a_4 and D
maj_1               pfal_maj3   2       maj_0, xor_2 and maj_1_c_5
dcdb_1              dcdb_xor2   1       dcdb_1_a_4 and D
restore_1           pfal_buf    2       dcdb_1
dcdb_2              dcdb_xor2   1       dcdb_2_a_4 and D
dcdb_3              dcdb_xor2   2       dcdb_3_a_1 and dcdb_2
restore_2           pfal_buf    3       dcdb_3
==================  ==========  ======  =====================================================

The branches xor_1_a, xor_2_a, dcdb_1_a and dcdb_2_a have four pfal_bufs, maj_1_c has five and dcdb_3_a one, 39 logic cells in all. Every input of a gate on phase k comes from phase k-1, and every DCDB output drives only a DCDB input or a pfal_buf. Every instance connects its PCK pin to its phase's net, PCK1 to PCK4, and the flow takes each instance's phase from that net.

The outputs of chain_8, xor_1, maj_1, restore_1 and restore_2 leave the block as the dual-rail ports below. Bit k is the bit that D held k cycles before.

======  ===================  =========================================
port    quarters after D     value
======  ===================  =========================================
CHAIN   8                    bit 0
XOR     1                    bit 0 XOR bit 1
MAJ     2                    bit 0 OR bit 1
DCDB1   2                    bit 0 XOR bit 1
DCDB2   3                    bit 1
======  ===================  =========================================

CHAIN, XOR, DCDB1 and DCDB2 keep the values they had when one output could drive two inputs, and come out sooner. MAJ was the majority of bits 0, 1 and 2. It is now the majority of bit 0, bit 0 XOR bit 1 and bit 1, which is bit 0 OR bit 1, because a pfal_maj3 with three different bits would need two of them on drivers with the limit of a pfal_maj3, and only D has that.

Floorplan
---------

``block/flow.tcl`` makes eight rows, two for each phase. The phases repeat up the block, PCK1 to PCK4 from the bottom and again, so that every row above the lowest has a row of the phase before right under it, the wrap from PCK4 to PCK1 included. initialize_floorplan alternates its rows, so the flow replaces them with rows in R0, and it fails if a row or a cell stands upside down. The PCK rail and n-well of one row then face the VSS rail of the next, as the row template expects. The core is as wide as the busiest phase needs at a utilisation of 0.5, with 4.80 um on each side and 4.20 um above and below.

tapcell puts pfal_tap at both ends of every row and, in rows longer than 36 um, one every 36 um in alternate rows. ``block/rows.tcl`` then picks a row for each logic cell. Since every output drives one input, the stages form trees whose roots drive the ports. Each cell goes into the row just under the cell it drives, and a root as high as its longest path from D, so every rail between cells crosses one row boundary and a branch from D climbs one row a stage. Each row is a voltage domain, and each cell goes into the group of its row. The flow fails if a cell's row belongs to another phase.

Global placement diverges in one-row regions, so ``block/rows.tcl`` also makes the first placement. Each tree gets a band of the rows to itself, the widest tree first, each at the first place where its widest row meets no tap. The drivers of a cell stand side by side under it, in the order of its pins. Detailed placement then moves every cell onto the sites. The flow places the signal pins a second time, now next to the cells they serve, which shortens the rails that end at a port. filler_placement then closes every gap with pfal_fill, and the flow connects each tap and filler to the PCK net of its row. ``block/taps.py`` reads the placed DEF before DRC and fails when any device lies more than 20 um from a tap of its own row (LU.a and LU.b).

Power straps
------------

The cell rails lie 0.09 um inside the cell edge and adjacent row pairs run on different phases, so the row-edge followpins of the usual grid do not fit. Each of PCK1 to PCK4, VSS and VDC instead gets a vertical Metal4 strap, 0.44 um wide, near each end of the rows. The straps of one end stand 0.96 um apart, so that the 0.72 um Metal2 and Metal3 pads of neighbouring straps keep their spacing. Each strap runs from the lowest row to the upper die edge, where it is its net's block pin.

A strap drops a via stack only onto rails of its own net. The VSS strap lands on every VSS rail, the VDC strap on every VDC rail and the PCKk strap on the PCK rails of phase k's two rows. A stack from a Metal1 rail is Via1_XX_s, Via2_XX_s and Via3_XY_s of the kit's technology LEF, whose long pads meet the minimum area of Metal2 and Metal3. The stack on the VSS rail sits 15 nm under the rail's centre, because the Metal2 pad of its Via2 is 0.21 um tall and has to keep 0.21 um (Mn.b) from the VDC rail. The VDC strap starts at Via2 on the Metal2 rail.

One crossing, seen from above, where the PCK1 strap passes a phase 2 row and lands on the phase 1 row below it::

                 PCK1 strap, Metal4
                       |   |
    ===================|===|=====================  PCK rail, row 2 (PCK2)    no via
                       |   |
                       |   |                       NMOS and PMOS bands of row 2
                       |   |
    -------------------|---|---------------------  VDC rail, row 2 (Metal2)   no via
    ===================|===|=====================  VSS rail, row 2             no via
    ===================[ X ]=====================  PCK rail, row 1 (PCK1)     Via1, Via2, Via3
                       |   |
                       |   |                       NMOS and PMOS bands of row 1

Routing
-------

Signal routing runs on Metal2 to Metal5 with the kit's pitches, on tracks at x = 0.24 um + k 0.48 um and y = 0.21 um + k 0.42 um from the die origin, which are the template's pin tracks. The global router plans the nets and the detailed router draws them with a fixed seed on every core of the machine. The flow fails if the detailed router leaves a violation. The signal pins stand on Metal3 on the left and right edges, clear of the straps. The flow writes the DEF, the database and the netlist with power pins, and ``block/stream.py`` streams the DEF to GDS with KLayout, taking every cell from its own GDS.

Rail capacitance
----------------

Each output pin of a logic cell drives its own net, one rail of a dual-rail pair, and the pipeline bench proves an output only up to the max_capacitance that the Liberty views give it (``doc/characterisation.rst``). So after routing, ``block/parasitics.tcl`` has OpenROAD read the routed database, extract its wiring with OpenRCX and the rules that the ORFS ihp-sg13g2 platform names as its RCX_RULES, and write ``build/block/6_final.spef``. We use extract_parasitics rather than estimate_parasitics -global_routing, which this OpenROAD also runs on our database, because OpenRCX extracts the wires that the detailed router drew, with the coupling to their actual neighbours, while the estimate takes the global router's guides and one capacitance per um for each layer.

``block/rails.py`` then takes the connections from the DEF, the wire from the SPEF and the pins from ``lib/herecov_tt.lib`` and ``lib/herecov_ss.lib``. At each corner a rail carries its total wire capacitance, coupling included, plus the input capacitance of every cell pin on it. A block port adds nothing, since what lies beyond the block is not known here. The rail fails when this sum exceeds its driver's max_capacitance at either corner, and a rail exactly at its limit passes. The check also fails when it cannot read what it needs, for instance a missing file, an unparsed line, a net with no section in the SPEF, a SPEF whose connections differ from the DEF's, or a cell, pin, capacitance or max_capacitance missing from a Liberty file.

``make block`` runs the check with ``signoff/pending``. A rail over its limit that stands there as herecov-brief:rail:NET is printed as open. One that does not fails the target, which prints the row it would need, and so does a row whose rail is within its limit.

We compare the wire capacitance with the routed length times the platform's 0.169 and 0.183 fF per um on Metal2 and Metal3, from its setRC.tcl. For maj_0_Y_b the DEF gives 2.10 um on Metal2 and 9.30 um on Metal3, which comes to 2.06 fF, against 1.72 fF from OpenRCX. A rail that runs alone carries less than the platform's figure, which is fitted to whole designs with their usual neighbours. DCDB1 has 32.10 um on Metal3, 5.87 fF by the platform's figure and 4.49 fF from OpenRCX. ``tests/test_block_rails.py`` makes the same comparison over all rails of every build and asks for a ratio between 0.7 and 1.4. On the block of the resized cells the ratio is 0.76. On the block of the first-drawn cells it was 0.69, just outside.

Checks
------

================================  ==========================================================
check                             what it shows
================================  ==========================================================
``signoff`` routed                the block uses every row cell as drawn, and its GDS passes
                                  the kit's DRC and LVS
``block/taps.py``                 the largest device-to-tap distance of every row, from the DEF
``tests/test_taps.py``            that check, with a case just past 20 um
``tests/test_block_netlist.py``   the routed netlist in Icarus with the cell models, four
                                  phases and a fixed data pattern, checked in every hold quarter
``tests/test_block_report.py``    the table below against a fresh run, with its wire lengths
                                  summed again from the DEF and its utilisation from the netlist
``block/rails.py``                every output rail's capacitance at tt and ss against its
                                  driver's max_capacitance
``tests/test_block_rails.py``     that check, with rails just past and just under their
                                  limit, rails and corners in both orders, and missing or
                                  garbled inputs. The rail table below against a fresh run,
                                  and the wire over all rails against the routed length
================================  ==========================================================

The Icarus test also applies ``tests/faults/block_wrong_phase.patch`` to a copy of the routed netlist. The patch moves chain_5 from PCK1 to PCK2, and the test must then fail.

Results
-------

The tables come from ``make block``, held to two cores of an 8-core machine by taskset, followed by ``make block-report``. The step times are those of that run. The Metal2 capacity is the global router's own count of its Metal2 resources, which we have not counted again by hand.

.. include:: block_figures.rst

The rail table holds every rail over its limit and the five largest within it. A share is the larger of a rail's totals over its limits at tt and ss.

.. include:: block_rails.rst

All 78 rails are within their limit at tt and ss. The closest are the light input C of maj_1 on a pfal_buf and the heavy input B of maj_1 on xor_2, at 85% and 84% of their limit.

Not built yet
-------------

The 4-bit pfal_fa adder, its DCDB twin and the checker of the plan are not built, and ``signoff/pending`` lists them.
