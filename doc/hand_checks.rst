Hand checks
===========

We compare two reported figures with a hand calculation. The first is the
delivered PCK energy per stage and cycle of the recommended pfal_buf,
0.50 / 0.30 / 0.50 um (tree / latch NMOS / latch PMOS), at tt and 100 MHz in
``doc/sizing.rst``. The second is the highest 0 of dcdb_xor2 at tt and ss with
VDC at 0.25 V in ``doc/dcdb_xor2_swing.rst``. The sizing study's own
cross-check integrates the same simulation twice, so it cannot see a bench
that is wrong, such as a source on the wrong node or a stage load off by a
factor of 2. A hand estimate can, as long as the error is about that large.

We set both bands before comparing. The energy figure must lie within 0.7 to
1.4 times the hand estimate. The highest 0 must lie within 0.10 V of the hand
estimate.

Energy
------

In four-phase operation PCK ramps up over T/4, 2.5 ns at 100 MHz, and charges
the output rail that rises together with the capacitance on PCK itself. The
delivered energy is then close to C V^2 / 2, with C the sum of everything PCK
charges and V the PCK peak of 1.2 V. We take Y as the rail that rises, so A is
high, Y_b stays at 0 and the next stage's PCK is still at 0.

The numbers come from the kit's cards at tt, where every corner factor is 1.0.
Cox is epsroxo times the permittivity of vacuum over toxo, 15.41 fF/um2 for
the NMOS and 17.52 fF/um2 for the PMOS. An overlap edge is the same over
toxovo times W times lov. A fringe edge is cfrw per um of width. A drain or
source has the area W z1 and the perimeter 2 (W + z1) that the card computes
for ng=1, with z1 = 0.34 um. PSP puts W of that perimeter on the gate edge
(cjorgat) and the rest on the STI edge (cjorsti), and the area takes cjorbot.

==================================  =========================  =====
capacitance                         from                       fF
==================================  =========================  =====
rail load on Y                      cload of the bench         2.000
MN2 gate on Y, 0.30 um              toxo, W L                  0.601
MN2 overlap, two edges              toxovo, lov                0.272
MN2 fringe, two edges               cfrw                       0.120
latch PMOS gate, 0.50 um            toxo, W L                  1.139
latch PMOS overlap, two edges       toxovo, lov                0.443
latch PMOS fringe, two edges        cfrw                       0.100
next stage's MF gate on Y, 0.50 um  toxo, W L                  1.002
next stage's MF overlap, two edges  toxovo, lov                0.453
next stage's MF fringe, two edges   cfrw                       0.200
MN1 drain, Y to VSS                 cjorbot, cjorsti, cjorgat  0.133
MF source, Y to VSS                 cjorbot, cjorsti, cjorgat  0.211
MF drain, PCK to VSS                cjorbot, cjorsti, cjorgat  0.211
MFB drain, PCK to VSS               cjorbot, cjorsti, cjorgat  0.211
MP2 drain, Y_b to the well on PCK   cjorbot, cjorsti, cjorgat  0.198
total                                                          7.294
==================================  =========================  =====

The estimate is 7.294 fF times 1.2^2 / 2, which is 5.25 fJ.

Two rows need a word. MP2's gate hangs on Y, but its source and well are on
PCK and rise with it, so that gate takes no charge. The PMOS gate that PCK
charges is MP1's, held at 0 by Y_b under a channel at PCK, and it has the same
size, so we count one PMOS gate. For the same reason MP1's drain junction,
between Y and the well, is left out, and MP2's, between Y_b and the well, is
counted. The PMOS sources are tied to the well and have no junction.

We made these simplifications, which make the estimate high.

* Every junction is taken at zero bias, where it is largest. In the run it is
  reverse biased by up to 1.2 V.
* The gate area is the full Cox W L on drawn W and L. The drawn length already
  holds both overlap strips, which we count again from lov, about 1.2 fF in
  all.
* Every capacitance is charged from 0 to the PCK peak. A rail that held a 1 in
  the cycle before keeps a residue of about abs(Vtp) after recovery, and we
  ignore it.

The tally leaves out these, which would make it higher.

* The overlap and fringe edges of gates held at a fixed level that face PCK or
  Y. These are both edges of MF under A at the peak, the drain edge of MFB
  under A_b and the drain edge of MN1 under Y_b. The latch PMOS pair also has
  three such edges where we count two, MP1's source and drain and MP2's
  drain. Together they come to about 1.4 fF.
* The inversion charge of MF's own channel, which PCK fills while A keeps MF
  on. It is at most MF's gate area of 1.0 fF, and less because MF turns off
  about a threshold below the peak.
* The loss in the channels while PCK charges the rail, which falls as the
  ramp gets slower.

Neither the bench nor the tally has wiring beyond the 2 fF rail load, nor the
diode between the PMOS well and the substrate.

Highest 0 of dcdb_xor2
----------------------

The latch NMOS pair of dcdb_xor2 sits on FOOT, and the diode-connected foot MD
ties FOOT to VDC. MD has two fingers of 0.30 um, its source on VDC and its bulk
on VSS. In hold the latch NMOS under the low rail is fully on, so the low rail
sits near VDC plus MD's threshold at the corner.

We take that threshold as the gate-source voltage of MD at a constant current
of 100 nA times W / L, 461.5 nA for W = 0.60 um and L = 0.13 um. It comes from
a one-device operating point in ngspice of an ``sg13_lv_nmos`` with w=0.60u,
ng=2 and l=0.13u, with gate and drain tied, the current forced into the drain,
the source at 0.25 V and the bulk at 0. The tt run uses ``mos_tt`` at 25 C and
the ss run ``mos_ss`` at 125 C, as the swing report does. The threshold comes
out almost the same at both corners, because the higher temperature of ss
offsets its slower device. A trial run of ss at 25 C gave 0.522 V. The estimate is VDC plus that threshold.

Results
-------

=============================  ==========  ======================  ===================  =============  ======
figure                         documented  hand estimate           ratio or difference  band           result
=============================  ==========  ======================  ===================  =============  ======
delivered energy, tt, 100 MHz  4.79 fJ     5.25 fJ                 ratio 0.91           0.7 to 1.4     pass
highest 0, tt                  0.647 V     0.25 + 0.453 = 0.703 V  -0.056 V             within 0.10 V  pass
highest 0, ss                  0.617 V     0.25 + 0.450 = 0.700 V  -0.083 V             within 0.10 V  pass
=============================  ==========  ======================  ===================  =============  ======

What the bands catch
--------------------

The energy band catches a factor of 2 either way in the figure or in the
whole stage load, for example an energy per half cycle or a sum over two
stages. It does not catch a doubled 2 fF rail load alone, which would raise
the figure by 1.44 fJ to 1.19 times the estimate. Nor can it tell delivered
from recovered energy at 100 MHz, as the recovered 4.26 fJ is 0.81 times the
estimate. A net energy reported in place of delivered, 0.52 fJ, fails.

The swing band catches VDC left out or counted twice at both corners, as each
moves the estimate by 0.25 V. It catches the high rail reported as the low
one at tt, where the lowest 1 of 1.159 V lies 0.46 V above the estimate. At ss
the lowest 1 of 0.765 V lies only 65 mV above the estimate, so there the band
cannot tell the two rails apart.

How to reproduce
----------------

From the repository root::

    python -m herecov.sim.hand_checks
    python -m pytest -q tests/test_hand_checks.py

The first command prints the tally and the results tables on this page. It
reads the documented figures from ``doc/sizing.rst`` and
``doc/dcdb_xor2_swing.rst``, puts the two threshold runs in
``build/hand_checks/foot_tt`` and ``build/hand_checks/foot_ss`` through
``herecov/sim/runs.py``, and exits with 1 if any comparison misses. The tests
repeat the comparisons, with cases just past each edge of each band, the
tally doubled and halved, VDC left out and doubled, and a missing or garbled
figure, and a test that needs ngspice fails when it is missing.
