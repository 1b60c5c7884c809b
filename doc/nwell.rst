N-well junction
===============

Every cell of the library has its NWell in the row template's strip from y 2.40 to 4.20 um, tied to PCK by the n-well tie of pfal_tap. The well therefore swings with the power clock, and its junction to the substrate on VSS is a capacitance on PCK that PCK charges every cycle. Magic's extraction leaves this junction out. The kit's Magic tech file lists the well capacitances as still to be done, so the netlists in ``build/extracted`` have no element for it. ``herecov/sim/nwell.py`` puts the junction back into a deck from the drawn well and the kit's diode cards, so that the energy bench can carry it.

The kit's parameters
--------------------

The kit has no diode for a plain NWell on the substrate. We read its ngspice diode library (``diodes.lib``, which holds dantenna, dpantenna and isolbox), the SG13G2 Process Specification (section 2 gives junction capacitances for the source and drain of each transistor only) and the SG13G2 Layout Rules. The nearest kit model is ddnwpsub in ``diodes.lib``, the outer junction of the isolbox, where its nBuLay and its NWell ring meet the substrate and PWell. We take three of its cards and give them the drawn NWell's area in um2 and perimeter in um, as ddnwpsub does with its own. The cards are read from the kit at run time, never copied, and evaluated at xd = 0, since no PWell:block separates our wells from PWell. That also picks dsubedge0_mod for the edge.

=================  ==============  ==========================================================================================
kit card           our name        parameters
=================  ==============  ==========================================================================================
doutcaparea_mod    nwell_junction  cj = 70.13 aF/um2, mj = 0.3874, vj = 0.3357 V, cjsw = 471.3 aF/um, mjsw = 0.2843, php = 0.6372 V
dsub_mod           nwell_bottom    is = 4.052e-18 A/um2, n = 1.01, xti = 2.112, tlev = 2
dsubedge0_mod      nwell_edge      is = 4.052e-18 A/um and jsw = 17.26e-18 A/um on the perimeter, n = 1.01, xti = 2.112, tlev = 2
=================  ==============  ==========================================================================================

The sections dio_tt and dio_ss of the kit's ``cornerDIO.lib`` include the same ``diodes.lib``, so the junction has no process corner. At ss it differs only through the temperature of 125 C.

The model is a close fit for the edge and a looser one for the bottom. The edge card describes an NWell edge against PWell, as in our rows, and the isolbox's inner edge, its NWell ring against the isolated PWell (dincaparea_mod), has a cjsw of 436 aF/um, within 8% of it. The bottom card was fitted on nBuLay, and our wells have none, because the kit generates nBuLay only inside NWell at least 3.0 um wide (SG13G2 Layout Rules, section 4.2) and our strip is 1.8 um. The lighter side of both junctions is the same substrate, and in a row the bottom makes 12% of every logic cell's junction at 0 V, so even a bottom twice as large would move the total by that much.

We leave out ddnwpsub's fourth card, doutcapcorner_mod. It adds a fixed 14.4 um of sidewall to every isolbox whatever its size, 5.6 fF at 0 V. The cells of a row share one well, so that term would stand once for the row's well and not once per cell.

The drawn well
--------------

KLayout reads the merged NWell (31/0) and the prBoundary (189/4) of each cell from ``build/gds/CELL.gds``. In a row the neighbours, with pfal_fill in every gap, continue the well across the cell's left and right sides, so the junction's perimeter is the drawn perimeter less the edges on those sides. The wells of the rows above and below belong to other phases and lie 2.40 um away, so the top and bottom edges stay. A cell alone keeps its whole perimeter. A missing GDS, cell, NWell layer, NWell shape or prBoundary fails, as does a well that reaches past the cell boundary.

Using it in a deck
------------------

=============================================================================  ====================================================
call                                                                           gives
=============================================================================  ====================================================
``model_lines(corner)``                                                        the three ``.model`` lines, once per deck
``junction_lines(instance, cell, well_node, substrate_node, abutted=True)``    three diodes of one stage, anode on the substrate and cathode on the well
=============================================================================  ====================================================

A stage takes its PCK node as the well node and VSS as the substrate node. ``abutted=False`` gives a cell alone. ngspice puts gmin, 1e-12 S by default, across each diode, which adds 3.6 pA per stage at 1.2 V. That is more than the kit's leakage at 25 C but far below anything the energy figures can see.

The check
---------

A hand calculation and an ngspice run of the same diodes must agree within 5%. By hand, the capacitance at V is cj A (1 + V/vj)^-mj + cjsw P (1 + V/php)^-mjsw, the charge over 0 to V is its integral, and the mean over the swing is that charge over V. The leakage by hand is each card's saturation current at the temperature, as ngspice scales it for tlev = 2, plus the soft breakdown term that ngspice adds to the capacitance card, whose nbv = 200 makes it 0.1 fA at 25 C. The ngspice run puts every cell's junction, in a row, on its own source. It takes the capacitance at 0 V from an AC run at 1 MHz, the charge from the source current integrated over a 1 ns ramp from 0 V to the corner's supply, and the leakage from an operating point at 1.2 V. It lowers gmin to 1e-24 S so that the leakage is the kit's. ``tests/test_nwell.py`` runs the same check on pfal_buf and shows that a deck with the well doubled fails it.

The tables come from ``make nwell``, which runs ``python -m herecov.sim.nwell --write doc/nwell_table.rst``. Every cell passes. The 0.3% at 0 V is the step from the cards' 27 C to the 25 C of tt.

.. include:: nwell_table.rst

What the junction adds to a stage
---------------------------------

In a row the junction's mean capacitance over the swing is 2.4 to 2.9 times the wiring that the extraction puts on PCK of each logic cell. The energy that PCK puts into it on a 1.2 V rise, the integral of V C(V) over the swing, is 2.02 fJ for pfal_buf. That is about 40% on top of the 4.79 fJ that ``doc/sizing.rst`` gives as a pfal_buf stage's delivered energy at tt and 100 MHz.

In the energy bench nearly all of that comes back as PCK falls, because the capacitance card has no series resistance and the well follows PCK. We therefore expect the junction to raise the delivered and recovered energy by about the rise energy in the first table and to leave the net energy almost unchanged, since the leakage of 28 pA at 125 C costs pfal_buf about 0.2 aJ per cycle at 100 MHz. In silicon the junction charges through the well's own resistance to the nearest tap, which neither the extraction nor this model holds, and a ramp of length T through a resistance R loses about RC/T of CV^2. The energy bench of ``doc/energy.rst`` carries the junction of every stage. At tt and 100 MHz it adds 2.0 fJ to pfal_buf's delivered and recovered energy and less than 0.01 fJ to its net energy, as we expected. The missing well resistance stands in ``signoff/pending``.

The tap and the filler
----------------------

The spec rows tap_pck_load and fill_pck_load in ``signoff/herecov.toml`` take the extracted wiring only, and their benches hold each cell alone. The last table gives the junction of each alone. With it the tap's load would stay inside its 0.05 to 5 fF, while the filler's would exceed its 0.5 fF maximum. In a row the filler's junction and wiring come to about 0.47 fF. The leakage rows tap_pck_leakage and fill_pck_leakage, at most 1 pA, would both be exceeded at ss, alone and in a row, since the junction leaks several pA at 125 C. ``signoff/pending`` lists this until the benches of both cells carry the junction.
