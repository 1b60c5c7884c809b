Row template
============

Every Herecov cell sits on one row template, held once in ``herecov/cells/template.py``. A cell is a whole number of 0.48 um sites wide and 4.20 um tall. Its VSS and PCK rails run along the bottom and top on Metal1, a VDC rail runs on Metal2 near the bottom, and the PMOS devices sit in an n-well tied to PCK. Cells are tapless, so pfal_tap ties the n-well to PCK and the substrate to VSS. All numbers are in micrometres on the 5 nm grid, and ``violations()`` in the template module checks them against the kit rules named below.

The template
------------

==========================  ==========================================  ==================================
item                        value                                       kit rule it meets
==========================  ==========================================  ==================================
site                        herecov_site, 0.48 wide, CLASS CORE,        Metal2 pitch of the kit's
                            SYMMETRY Y                                  technology LEF
height                      10 tracks of 0.42, so 4.20                  Metal1 pitch of the kit's
                                                                        technology LEF
VSS rail                    Metal1, y 0.09 to 0.33                      M1.a, and M1.b across rows
PCK rail                    Metal1, y 3.87 to 4.11                      M1.a, and M1.b across rows
VDC rail                    Metal2, y 0.52 to 0.72, in every cell       Mn.a, Mn.b to a VSS strap via
n-well                      y 2.40 to the top edge, full width          NW.a, NW.b1 across rows
PMOS band                   Activ from y 2.71, under pSD                NW.c
NMOS band                   Activ from y 0.60                           NW.d, M1.b to the VSS rail
signal pins                 Metal1, with room for a Via1 on each        V1.c, V1.c1
narrow Via1 track           y 1.05                                      Mn.b to VDC
tap distance                a pfal_tap at most every 36 of row          LU.a, LU.b
==========================  ==========================================  ==================================

Rails lie wholly inside the cell, 0.09 from its lower and upper edges. Rows are never flipped, so when two rows abut the PCK rail of the lower row faces the VSS rail of the upper one across 0.18, which is M1.b. No rail is shared between rows.

The n-well of one row ends at the cell's upper edge and the n-well of the next row starts 2.40 above it. That p-well gap is more than the 1.80 that NW.b1 asks between n-wells on different nets, which matters because adjacent rows can run on different PCK phases. The NMOS band starts 0.60 above the lower edge, and so keeps NW.d from the well of the row below.

VDC runs on Metal2 at the same height in every cell, so abutted cells make one VDC line along the row. Only DCDB cells connect to it, each with one Via1 on the source column of its diode-connected foot. The Metal1 pad under that Via1 starts at y 0.515, which keeps M1.b from the VSS rail. A Via1 centred on the VSS rail has a Metal2 pad that ends 0.21 below VDC, which is Mn.b, so VSS straps can come down from upper metal. The Metal1 track at y 1.05 takes only a Via1 with its Metal2 end caps running sideways. Signal pins sit higher, from about y 1.45 up, where a Via1 with end caps in any direction keeps Mn.b to VDC. Metal2 is the kit's vertical routing layer, so the VDC rail stops vertical Metal2 at its height in every row, and a net that has to cross rows climbs to Metal3 and Metal4.

Signal pins
-----------

Pins are Metal1 shapes at least 0.21 wide, which is a Via1 with V1.c on each side, and a router reaches them from the vertical Metal2 tracks at x = 0.24 + 0.48 k. An input pin is a pad on the gate contact of its tree device. An output pin is the bar that cross-couples the latch, which crosses several Metal2 tracks.

Tap policy
----------

pfal_tap is two sites wide. Its n-well tie is N+ Activ with one contact under a Metal1 strap to the PCK rail, drawn without nBuLay, and it keeps NW.e inside the well. Its substrate tie is P+ Activ under pSD with one contact to the VSS rail. It starts NW.f above the cell's lower edge, because the n-well of the row below ends at that edge. Without nBuLay, taps at the same x in adjacent rows of different phases raise no NBL.c conflict, so they need no stagger.

Every device must lie within 20 of a tie of its own well (LU.a and LU.b). With a pfal_tap at most every 36 of row, no device is more than 18 from a tap. The block, which is not built yet, is to give OpenROAD's tapcell an 18 checkerboard distance, because adjacent rows are different wells here.

Checks
------

``tests/test_template.py`` runs ``violations()`` on the template and on copies moved just past each rule, and compares the site with ``lef/herecov_site.lef`` and the track pitches with the kit's technology LEF. The kit's own DRC deck runs through ``signoff`` on every cell alone, between taps and side by side in rows that share rails. The joint where two R0 rows meet is covered by the herecov_stack slice, two rows on PCK1 and PCK2 that hold every row cell, which passes the same deck. Its bench shows that each row's buffers run from their own phase and stay low while it is low.
