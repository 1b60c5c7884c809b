Row template
============

Every Herecov cell sits on one row template, held once in ``herecov/cells/template.py``. A cell is a whole number of 0.48 um sites wide and 4.20 um tall. Its VSS and PCK rails run along the bottom and top on Metal1, a VDC rail runs on Metal2 near the bottom, and the PMOS devices sit in an n-well tied to PCK. Cells are tapless, so pfal_tap ties the n-well to PCK and the substrate to VSS. Every number lies on the 5 nm grid, and ``violations()`` in the template module checks the numbers against the kit rules named below.

The template
------------

==========================  ==========================================  ==================================
item                        value                                       kit rule it meets
==========================  ==========================================  ==================================
site                        herecov_site, 0.48 um wide, CLASS CORE,     Metal2 pitch of the kit's
                            SYMMETRY Y                                  technology LEF
height                      10 tracks of 0.42 um, so 4.20 um            Metal1 pitch of the kit's
                                                                        technology LEF
VSS rail                    Metal1, y 0.09 um to 0.33 um                M1.a, and M1.b across rows
PCK rail                    Metal1, y 3.87 um to 4.11 um                M1.a, and M1.b across rows
VDC rail                    Metal2, y 0.52 um to 0.72 um, in every      Mn.a, Mn.b to a VSS strap via
                            cell
n-well                      y 2.40 um to the upper cell edge, full      NW.a, NW.b1 across rows
                            width
PMOS band                   Activ from y 2.71 um, under pSD             NW.c
NMOS band                   Activ from y 0.60 um                        NW.d, M1.b to the VSS rail
pin tracks                  Metal1, y 1.47 um to 3.15 um                Mn.b to VDC
narrow Via1 track           Metal1, y 1.05 um                           Mn.b to VDC
tap distance                a pfal_tap at most every 36 um of row       LU.a, LU.b
==========================  ==========================================  ==================================

Rails lie wholly inside the cell, 0.09 um from its lower and upper edges. Rows are never flipped, so when two rows abut, the PCK rail of the lower row faces the VSS rail of the upper one across 0.18 um, which is M1.b. No rail is shared between rows.

The n-well of one row ends at the cell's upper edge and the n-well of the next row starts 2.40 um above it. That p-well gap is wider than NW.b1 asks between n-wells on different nets, which matters because adjacent rows can run on different PCK phases. The NMOS band starts far enough above the lower edge to keep NW.d from the well of the row below.

VDC runs on Metal2 at the same height in every cell, so abutted cells make one VDC line along the row. Only DCDB cells connect to it, each with one Via1 on the source column of its diode-connected foot. The Metal1 pad under that Via1 starts at y 0.515 um, which keeps M1.b from the VSS rail. A Via1 centred on the VSS rail has a Metal2 pad that ends 0.21 um below VDC, which is Mn.b, so VSS straps can come down from upper metal. The Metal1 track at y 1.05 um takes only a Via1 with its Metal2 end caps running sideways. From the lowest pin track at y 1.47 um up, a Via1 with end caps in any direction keeps Mn.b to VDC. Metal2 is the kit's vertical routing layer, so the VDC rail stops vertical Metal2 at its height in every row, and a net that has to cross rows climbs to Metal3 and Metal4.

Logic cells
-----------

Every PFAL and DCDB-PFAL gate is drawn by one function, ``draw()`` in ``herecov/cells/gate.py``, from a description of a few lines in ``herecov/cells/pfal.py`` or ``dcdb.py``. A description names the true inputs, each with its complement NAME_b, and for every output its function, the NMOS tree from PCK to the output and the tree to its complement. Trees are series and parallel groups of inputs, and a series group lists its parts from PCK outwards. A DCDB cell adds the foot. The schematics in ``cells`` stay written by hand, and lvs matches every drawn cell against its own.

Before it draws anything, the drawer checks the description by enumeration. For every valid dual-rail vector the true tree must conduct exactly when the function is 1 and the complement tree exactly when it is 0, and with every input at 0 neither may conduct. It refuses an unknown input, an output without a tree, trees that miss the function, and widths off the grid or outside the band below. It then decides which first-level devices the trees share. A device on one input at PCK serves both trees only where no valid vector and not the null vector joins its inner node to both outputs, and below a shared device the same test decides for the next level. pfal_xor2 and dcdb_xor2 share A and A_b this way, and pfal_buf and pfal_maj3 share nothing. An output may instead name the inputs whose first-level devices it shares, as a schematic fixes them, and the drawer then refuses one that makes a sneak path.

The latch sits in the middle as in the first generators, Y, the Y_b gate, the VSS and PCK column, the Y gate and Y_b, and a DCDB cell has its foot FOOT, MD, VDC, MD, FOOT between the latch gates. The tree devices go either side of the latch, with each inner node on one side, in diffusion strips from the latch outwards. A strip that starts on the latch's output shares the latch's diffusion column. Above the tree diffusion lie fixed tracks, and poly channels run along the lower and upper cell edges.

=======================  ==============  ====================================================
track                    y (um)          carries
=======================  ==============  ====================================================
lower poly channel       0.09 to 0.22    inputs with gates on both sides of the latch
0                        2.015           Metal1 0.21 um wide
1                        2.415           Metal1, or poly, such as a latch gate's branch
2                        2.815           Metal1 or poly
3                        3.215           Metal1 or poly
4                        3.615           poly
upper poly channel       3.98 to 4.11    inputs with gates on both sides of the latch
=======================  ==============  ====================================================

Every input, and every net with more than one diffusion column save PCK, which climbs to its rail, gets one horizontal segment on a track or in a channel. Diffusion columns climb in Metal1 and gates in poly, each to its own track, so a segment may pass over another net's column only where that column stops on a lower track. Metal1 and poly cross freely, and nothing else crosses. Each side reaches the latch's output column next to it in Metal1, and the other output through a poly branch of the latch gate on track 1. A PCK column under a Metal1 segment climbs to the rail through a poly leg. A search tries the likeliest strip orders on each side and the tracks of every connection, and keeps the narrowest cell. Every column then moves as far left as Act.b, Act.c, Gat.b, Gat.d, Cnt.f and M1.b allow from the shapes it carries. The tracks hold every vertical spacing and this compaction every horizontal one, which is how the drawer keeps a cell clean at every width in the band without a DRC run of its own.

==========================  ==========  ======================================  ==========================================
width                       least (um)  largest (um)                            what sets the largest
==========================  ==========  ======================================  ==========================================
tree_width, first_width     0.30        1.15                                    M1.b from the contacts to track 0
nmos_width                  0.30        1.02, or 0.62 with a foot               M1.b and Cnt.e from the Y_b bar, or Cnt.e
                                                                                from the FOOT link
pmos_width                  0.30        0.91                                    Gat.b from the upper poly channel
foot_width                  0.30        nmos_width                              Gat.d beside the latch gates
==========================  ==========  ======================================  ==========================================

first_width sets the devices at PCK and tree_width the others. In pfal_buf they are the same devices, so the drawer refuses the two with different values. pfal_buf keeps the 7 sites of the first generators, pfal_xor2 takes 15 where they drew 14, pfal_maj3 20 where they drew 19 and dcdb_xor2 keeps 17. Within the slack that the whole sites leave, the drawer shifts the columns so that as many input pins as can sit centred on vertical Metal2 tracks. The drawer places one latch per cell, so the descriptions of pfal_fa with its two outputs and of pfal_tie pass the checks but are not drawn yet.

Signal pins
-----------

Pins are Metal1 shapes at least 0.21 um wide, which is a Via1 with V1.c on each side. An input pin is a bar 0.21 um wide and 0.43 um tall, which meets M1.d, hanging from the contact of one of its gates on track 0, from y 1.69 um to 2.12 um. Where track 0 is taken, it runs up from track 1 over track 2 instead, from y 2.31 um to 2.92 um. Every input pin of the four cells as committed hangs from track 0. An output pin is the bar that cross-couples the latch, 0.22 um tall, which crosses several vertical Metal2 tracks. A Via1 anywhere on these pins keeps its Metal2 pad more than 0.9 um above VDC.

A router reaches a pin from the vertical Metal2 tracks at x = 0.24 um + k 0.48 um. We count a pin as on a track when a Via1 centred on the track fits in the pin shape with V1.c on two opposite sides and V1.c1 on the other two. Every output bar holds such a via. An input bar, as wide as the via with its V1.c, takes one only when it is centred on a track, which A_b of pfal_xor2 and A, B and C of pfal_maj3 are. The table gives the distance from each other bar's centre to the nearest track.

==========  =====  =============
cell        pin    offset (um)
==========  =====  =============
pfal_buf    A      0.050
pfal_buf    A_b    0.050
pfal_xor2   A      0.045
pfal_xor2   B      0.205
pfal_xor2   B_b    0.120
pfal_maj3   A_b    0.015
pfal_maj3   B_b    0.185
pfal_maj3   C_b    0.100
dcdb_xor2   A      0.035
dcdb_xor2   A_b    0.040
dcdb_xor2   B      0.215
dcdb_xor2   B_b    0.130
==========  =====  =============

The routed block of ``doc/block.rst``, placed and routed again on these cells with ``make block``, reaches every pin and passes ``signoff run signoff/herecov.toml --only routed``.

Tap policy
----------

pfal_tap is two sites wide. Its n-well tie is N+ Activ with one contact under a Metal1 strap to the PCK rail, drawn without nBuLay, and it keeps NW.e inside the well. Its substrate tie is P+ Activ under pSD with one contact to the VSS rail. It starts NW.f above the cell's lower edge, because the n-well of the row below ends at that edge. Without nBuLay, taps at the same x in adjacent rows of different phases raise no NBL.c conflict, so they need no stagger.

Every device must lie within 20 um of a tie of its own well (LU.a and LU.b). With a pfal_tap at most every 36 um of row, no device is more than 18 um from a tap. The block, which is not built yet, is to give OpenROAD's tapcell an 18 um checkerboard distance, because adjacent rows are different wells here.

Filler
------

pfal_fill is one site wide and draws nothing but the template's frame, which is the boundary, the VSS and PCK rails, the VDC rail and an n-well labelled PCK as in every tapless cell. In a placed row it fills each gap between cells, so that the n-well, both Metal1 rails and the VDC line run on unbroken. In a scratch row of pfal_tap, pfal_buf and pfal_xor2, a one-site gap before the xor2 gave one NW.b1 error in the kit's deck, and a pfal_fill in that gap cleared it. Its LEF class is CORE SPACER, on herecov_site like every other row cell. herecov_stack has a filler between two gates in each row and one at the end of the lower row, each under or over a gate of the other row.

Checks
------

``tests/test_template.py`` runs ``violations()`` on the template and on copies moved just past each check and exactly to its limit. Just past a limit, that check is the only one to fire, except when the NMOS band moves down and brings its contacts too close to the VSS rail as well. At each limit the template is clean. It also compares the site with ``lef/herecov_site.lef`` and the track pitches with the kit's technology LEF. ``tests/test_drawer.py`` refuses each kind of bad description and width before any file is written, and draws 19 sizes of the four logic cells, from the least contacted width to the largest of the band with tapered trees among them, which pass signoff's drc and lvs. ``test_pins_against_the_vertical_tracks`` in ``tests/test_generators.py`` draws every row cell and fails when a signal pin is off the tracks and not in the table above, when a listed pin holds a via on a track after all, or when a listed offset has changed. The kit's own DRC deck runs through ``signoff`` on every cell alone, between taps and side by side in rows that share rails. The joint where two R0 rows meet is in the herecov_stack slice, two rows on PCK1 and PCK2 that hold every row cell, which passes the same deck. Its bench shows that each row's buffers run from their own phase and stay low while it is low.
