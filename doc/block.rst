First routed block
==================

The block places and routes every row cell of the library in OpenROAD, so that ``signoff`` can judge the cells in a real layout with the kit's DRC and LVS. It is a test block, not the 4-bit adder of the plan, and its flow is the one the adder will use.

The design
----------

``block/netlist.py`` writes the structural netlist ``build/block/herecov_block.v``. It is generated from a table of stages and never synthesised.

============  ==========  ======  =========================================================
instance      cell        phase   inputs
============  ==========  ======  =========================================================
chain_1 to 8  pfal_buf    1 to 4  the data input D, then the stage before, twice round the
                                  phases
xor_1         pfal_xor2   2       chain_1 and chain_5
dcdb_1        dcdb_xor2   4       chain_3 and chain_7
dcdb_2        dcdb_xor2   1       dcdb_1 and chain_4
restore_1     pfal_buf    1       dcdb_1
restore_2     pfal_buf    2       dcdb_2
maj_1         pfal_maj3   3       chain_2, chain_6 and restore_2
============  ==========  ======  =========================================================

Every input of a gate on phase k comes from phase k-1, and every DCDB output drives only a DCDB input or a pfal_buf. The outputs of chain_8, xor_1, maj_1, restore_1 and restore_2 leave the block as the dual-rail ports CHAIN, XOR, MAJ, DCDB1 and DCDB2. Every instance connects its PCK pin to its phase's net, PCK1 to PCK4, and the flow takes each instance's phase from that net.

Floorplan
---------

``block/flow.tcl`` makes eight rows, two for each phase, with PCK1 at the bottom. initialize_floorplan alternates its rows, so the flow replaces them with rows in R0, and it fails if a row or a cell stands upside down. The PCK rail and n-well of one row then face the VSS rail of the next, as the row template expects. Each phase has a voltage domain over its two rows, and every instance goes into its phase's group. The core is as wide as the busiest phase needs at a utilisation of 0.5, with 4.80 um on each side and 4.20 um above and below.

tapcell puts pfal_tap at both ends of every row and, in rows longer than 36 um, one every 36 um in alternate rows. Global and detailed placement then fill each region, filler_placement closes every gap with pfal_fill, and the flow connects each tap and filler to the PCK net of its row. ``block/taps.py`` reads the placed DEF before DRC and fails when any device lies more than 20 um from a tap of its own row (LU.a and LU.b).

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
================================  ==========================================================

The Icarus test also applies ``tests/faults/block_wrong_phase.patch`` to a copy of the routed netlist. The patch moves chain_5 from PCK1 to PCK2, and the test must then fail.

Results
-------

The table comes from ``make block`` followed by ``make block-report`` on an 8-core machine. The step times are those of that run. The Metal2 capacity is the global router's own count of its Metal2 resources, which we have not counted again by hand.

.. include:: block_figures.rst

Not built yet
-------------

The 4-bit pfal_fa adder, its DCDB twin and the checker of the plan are not built, and ``signoff/pending`` lists them.
