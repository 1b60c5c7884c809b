Second opinion on the extraction
--------------------------------

The energy study simulates the netlists that ``signoff extract`` writes with
Magic. To see how much its figures owe to that one extractor, we extract the
same layouts a second time with klayout-pex and compare the two netlists net
by net. The klayout-pex netlist of a cell can stand in for the Magic one in
the pipeline bench, so the same cell's energy can be run on both.

How we extracted
~~~~~~~~~~~~~~~~

``make kpex`` runs ``python -m herecov.sim.second_opinion extract`` on the
four logic cells. For each cell it runs klayout-pex 0.6.12 on
``build/gds/CELL.gds`` with ``--pdk ihp-sg13g2 --2.5D`` and writes
``build/kpex/CELL.spice``. klayout-pex brings its own KLayout LVS deck and its
own description of the kit's process stack, and reads neither from
``$PDK_ROOT``. Its description carries the same capacitance coefficients as
the kit's Magic extraction rules, all 150 that we compared, which leave out
only the high-voltage diffusion and MIM entries, and the same 8 um sidewall
halo.

We use the 2.5D engine because it is the only one that gives a second opinion
on this machine. FasterCap and FastCap2, the field solvers that klayout-pex
can drive, are not installed, and its MAGIC engine would run the same Magic
again. The 2.5D engine implements Magic's capacitance model (area, perimeter,
overlap, sidewall and fringe, with shielding) on the KLayout API, so the two
extractions share their model and differ in how they find the geometry and
apply the model to it. A field solver would be the independent check.

pfal_maj3 is extracted with wire resistance (``--mode RC``), because signoff
extracts it that way (``parasitics = "rc"`` in ``signoff/herecov.toml``), and
the other three cells with capacitance only (``--mode CC``). Each cell took 12
to 25 s in our runs, most of it KLayout's LVS pass and start-up, and the
extraction step of ``make kpex`` took 31 to 42 s for the four cells, three at a
time.

The written netlist
~~~~~~~~~~~~~~~~~~~

klayout-pex names nets from the layout's labels. A tapless cell has no label
on its n-well or on the substrate, so it calls them by names of its own
(``sub!`` and a numbered net). We give them the nets on which the Magic
netlist puts the PMOS and NMOS bulks, PCK and VSS, as pfal_tap ties them in a
row. The other unlabelled nets take Magic's names (n1, n2, foot) by the
devices around them, and the command refuses the netlist unless both then hold
the same devices with the same nets, widths and lengths. The ports come in
Magic's order. The devices are the kit's sg13_lv_nmos and sg13_lv_pmos with
w, l, as, ad, ps and pd from klayout-pex and with pre_layout=0, as in the
Magic netlist. A capacitor between the n-well and PCK, or between the
substrate and VSS, joins a net to itself and is left out. Neither extraction
holds the n-well's junction to the substrate, which the energy bench adds to
both from ``herecov/sim/nwell.py``.

``python -m herecov.sim.second_opinion point CELL --corner tt --frequency
100e6`` runs the gate mode of the pipeline bench (``herecov/sim/pipeline.py``)
with the cell's klayout-pex netlist and the Magic netlists of the other cells,
in its own folders under ``build/kpex/pipeline``. pfal_buf and dcdb_xor2 are
also the drivers and the load of their own bench, so there every stage takes
the klayout-pex netlist. All four cells follow their data at tt and 100 MHz on
it, and pfal_xor2 does so on its Magic netlist too (``python -m
herecov.sim.pipeline point pfal_xor2 --corner tt --frequency 100e6``).

Capacitance per net
~~~~~~~~~~~~~~~~~~~

Each figure is the total capacitance on a net, every capacitor counted once on
each of its two nets, whether it goes to another net or to the substrate,
which is VSS here. Capacitors inside one net count on none, and in pfal_maj3
the nodes of a net's resistor network count as the net. The sidewall column is
the part of klayout-pex's figure that its report gives as coupling between
neighbouring shapes of one layer, each item rounded to 1 aF. The last column
counts that part twice. The tables come from ``python -m
herecov.sim.second_opinion compare pfal_buf pfal_xor2 pfal_maj3 dcdb_xor2
--write doc/second_opinion_table.rst`` after ``make kpex``.

.. include:: second_opinion_table.rst

Why they differ
~~~~~~~~~~~~~~~

klayout-pex finds less capacitance on every net but one, from 4% less on VDC
to 39% less on the tree nodes of pfal_maj3. The exception is pfal_maj3's n2,
a node of 0.012 fF. Most of the gap is sidewall coupling.
Both tools take the kit's coefficient for a layer and compute the coupling of
two parallel edges as that coefficient times their length over their spacing
plus an offset. klayout-pex 0.6.12 puts half of that value on the pair of
nets. Its source gives the reason, that the kit's coefficient holds the value
of both edges together, and notes that Magic counted the full value until
8.3.679. The Magic that signoff runs is 8.3 revision 629, and our figures fit
it counting the full value. Counting klayout-pex's sidewall part twice brings
every net within 7% of Magic's figure, save pfal_maj3's n2.

The factor of two matters most on the outputs. On Y of pfal_xor2 Magic has
1.690 fF and klayout-pex 1.190 fF, and 0.559 fF of klayout-pex's figure is
sidewall coupling, most of it on Metal1 to n2, Y_b and n1. Which count is
right depends on what the kit's coefficient stands for. The two public threads
we read on it, klayout-pex issue 197 and Magic issue 557, disagree, and we
have no field solver here to settle it.

The rest we did not trace. klayout-pex scales its fringe capacitance so that
all of it falls inside the halo (``--scale``, on by default), which Magic does
not. We ran ``kpex extract --pdk ihp-sg13g2 --gds build/gds/pfal_xor2.gds
--cell pfal_xor2 --2.5D --scale false`` once by hand and read its netlist with
the same code. Its figures were 3% lower on the signal nets, 6 to 8% lower on
PCK and VSS and 15% lower on VDC. That would take up part of what is left on
the signal nets once the sidewall counts twice, and widen the gap on the
rails. One of the threads also says that Magic rounds the sidewall offset to
its grid, -0.05 um for the -0.057 um of Metal1, which would lower its coupling
at the smallest Metal1 spacing by about 5%. We did not check that.

What we read
~~~~~~~~~~~~

We read klayout-pex's documentation of its 2.5D engine and its comparison of
that engine with Magic, the klayout-pex 0.6.12 source where it computes
sidewall capacitance, its description of ihp-sg13g2, the kit's Magic
extraction rules (``libs.tech/magic/ihp-sg13g2-extract.tech``), and the Tcl
script, command line and log that ``signoff extract`` left for each cell under
``build/signoff``. Those show Magic 8.3 revision 629 with the kit's magicrc,
its default style ``ngspice()``, ``extract do local`` and ``ext2spice cthresh
0``, with ``extract no resistance`` for the cells without wire resistance and
``extresist all`` for pfal_maj3. Of the two threads we read excerpts, not the
whole discussion. We did not read Magic's source.
