.. Written by herecov/sim/dcdb_study.py; rerun ``python -m herecov.sim.dcdb_study`` instead of editing.

Levels at 100 MHz, as highest 0 / lowest 1 in volts over every judged hold:

=============================  ======  =====  ===================  ===================  ===================  ===================
tree / latch NMOS / foot (um)  corner  mode   VDC 0.1 V            VDC 0.2 V            VDC 0.25 V           VDC 0.3 V
=============================  ======  =====  ===================  ===================  ===================  ===================
1.05 / 0.30 / 0.30             tt      chain  0.571 / 1.200 holds  0.648 / 1.201 apart  0.663 / 1.201 apart  0.671 / 1.201 apart
1.05 / 0.30 / 0.30             tt      gate   0.433 / 1.202 holds  0.482 / 1.202 holds  0.497 / 1.202 holds  0.504 / 1.202 holds
1.05 / 0.30 / 0.30             ss      chain  0.694 / 0.779 apart  0.702 / 0.776 apart  0.702 / 0.777 apart  0.702 / 0.777 apart
1.05 / 0.30 / 0.30             ss      gate   0.470 / 1.081 holds  0.501 / 1.080 holds  0.505 / 1.080 holds  0.506 / 1.080 holds
1.05 / 0.62 / 0.62             tt      chain  0.533 / 1.200 holds  0.639 / 1.197 apart  0.663 / 1.195 apart  0.673 / 1.194 apart
1.05 / 0.62 / 0.62             tt      gate   0.427 / 1.202 holds  0.483 / 1.202 holds  0.501 / 1.202 holds  0.513 / 1.202 holds
1.05 / 0.62 / 0.62             ss      chain  0.691 / 0.767 apart  0.718 / 0.752 apart  0.720 / 0.751 apart  0.720 / 0.751 apart
1.05 / 0.62 / 0.62             ss      gate   0.463 / 1.081 holds  0.521 / 1.081 holds  0.533 / 1.081 holds  0.537 / 1.080 holds
0.50 / 0.30 / 0.30             tt      chain  0.707 / 1.095 apart  0.754 / 1.039 apart  0.773 / 1.030 apart  0.782 / 1.025 apart
0.50 / 0.30 / 0.30             tt      gate   0.501 / 1.201 holds  0.595 / 1.202 holds  0.627 / 1.202 apart  0.643 / 1.202 apart
0.50 / 0.30 / 0.30             ss      chain  1.083 / 0.344 lost   1.084 / 0.360 lost   1.084 / 0.362 lost   1.084 / 0.363 lost
0.50 / 0.30 / 0.30             ss      gate   1.075 / 0.591 lost   1.058 / 0.616 lost   1.056 / 0.618 lost   1.055 / 0.618 lost
0.30 / 0.30 / 0.30             tt      chain  0.786 / 0.913 apart  0.847 / 0.860 apart  0.850 / 0.859 apart  0.851 / 0.858 apart
0.30 / 0.30 / 0.30             tt      gate   0.879 / 0.834 lost   1.142 / 0.754 lost   1.153 / 0.754 lost   1.153 / 0.755 lost
0.30 / 0.30 / 0.30             ss      chain  1.082 / 0.396 lost   1.083 / 0.442 lost   1.083 / 0.450 lost   1.083 / 0.453 lost
0.30 / 0.30 / 0.30             ss      gate   1.083 / 0.507 lost   0.979 / 0.645 lost   0.962 / 0.649 lost   0.960 / 0.652 lost
=============================  ======  =====  ===================  ===================  ===================  ===================

Highest frequency at which the chain follows its data, in MHz, of 100, 150, 200:

=============================  ======  =========  =========  ==========  =========
tree / latch NMOS / foot (um)  corner  VDC 0.1 V  VDC 0.2 V  VDC 0.25 V  VDC 0.3 V
=============================  ======  =========  =========  ==========  =========
1.05 / 0.30 / 0.30             tt      150        150        150         150
1.05 / 0.30 / 0.30             ss      100        100        100         100
1.05 / 0.62 / 0.62             tt      150        150        150         150
1.05 / 0.62 / 0.62             ss      100        100        100         100
0.50 / 0.30 / 0.30             tt      100        100        100         100
0.50 / 0.30 / 0.30             ss      below 100  below 100  below 100   below 100
0.30 / 0.30 / 0.30             tt      100        100        100         100
0.30 / 0.30 / 0.30             ss      below 100  below 100  below 100   below 100
=============================  ======  =========  =========  ==========  =========

Swing of 1.05 / 0.30 / 0.30 at 100 MHz, the worst of the chain and the gate:

======  =======  =============  ============  =======================
corner  VDC (V)  highest 0 (V)  lowest 1 (V)  highest frequency (MHz)
======  =======  =============  ============  =======================
tt      0.1      0.571          1.200         150
tt      0.2      0.648          1.201         150
tt      0.25     0.663          1.201         150
tt      0.3      0.671          1.201         150
ss      0.1      0.694          0.779         100
ss      0.2      0.702          0.776         100
ss      0.25     0.702          0.777         100
ss      0.3      0.702          0.777         100
======  =======  =============  ============  =======================

Highest 0 / lowest 1 of each chain stage at 100 MHz and VDC 0.25 V, in volts:

=============================  ======  ===========  ===========  ===========  ===========  ===========  ===========
tree / latch NMOS / foot (um)  corner  stage 1      stage 2      stage 3      stage 4      stage 5      stage 6
=============================  ======  ===========  ===========  ===========  ===========  ===========  ===========
1.05 / 0.30 / 0.30             tt      0.66 / 1.20  0.43 / 1.20  0.64 / 1.20  0.42 / 1.20  0.65 / 1.20  0.42 / 1.20
1.05 / 0.62 / 0.62             tt      0.66 / 1.20  0.44 / 1.20  0.64 / 1.20  0.43 / 1.20  0.65 / 1.20  0.44 / 1.20
0.50 / 0.30 / 0.30             tt      0.77 / 1.03  0.56 / 1.20  0.69 / 1.20  0.52 / 1.20  0.72 / 1.17  0.53 / 1.20
0.30 / 0.30 / 0.30             tt      0.85 / 0.86  0.77 / 1.05  0.70 / 1.19  0.68 / 1.20  0.71 / 1.16  0.71 / 1.18
1.05 / 0.30 / 0.30             ss      0.65 / 0.88  0.41 / 1.08  0.69 / 0.79  0.48 / 1.08  0.70 / 0.78  0.51 / 1.08
1.05 / 0.62 / 0.62             ss      0.66 / 0.83  0.44 / 1.08  0.72 / 0.75  0.56 / 1.02  0.70 / 0.77  0.48 / 1.08
0.50 / 0.30 / 0.30             ss      0.78 / 0.71  1.08 / 0.60  1.08 / 0.41  1.08 / 0.36  0.85 / 0.68  1.08 / 0.51
0.30 / 0.30 / 0.30             ss      0.91 / 0.67  1.08 / 0.51  1.08 / 0.59  1.08 / 0.47  1.08 / 0.45  1.08 / 0.45
=============================  ======  ===========  ===========  ===========  ===========  ===========  ===========

Low rail of the first chain stages of 1.05 / 0.30 / 0.30 at tt, 100 MHz and VDC 0.25 V, at the ends of their quarters, in volts:

=====  =============  ===========================  ================  ==============  ===============  ==================  ==============  ===============
stage  value          input's low rail, wait ends  low, wait starts  low, wait ends  FOOT, wait ends  low, evaluate ends  low, hold ends  FOOT, hold ends
=====  =============  ===========================  ================  ==============  ===============  ==================  ==============  ===============
1      1 after 0 0 1  0.00                         0.42              0.32            0.35             0.57                0.61            0.61
2      1 after 0 0 1  0.57                         0.14              0.00            0.07             0.39                0.37            0.37
3      1 after 0 0 1  0.39                         0.41              0.31            0.35             0.56                0.60            0.60
1      0 after 1 1 1  0.00                         0.68              0.37            0.23             0.60                0.65            0.64
2      0 after 1 1 1  0.60                         0.47              0.00            0.05             0.43                0.43            0.43
3      0 after 1 1 1  0.43                         0.66              0.36            0.22             0.59                0.64            0.63
=====  =============  ===========================  ================  ==============  ===============  ==================  ==============  ===============

No size holds every low rail below PCK/2 and every high rail above it at tt and 100 MHz with VDC at 0.25 V. At VDC 0.1 V, 1.05 / 0.30 / 0.30 and 1.05 / 0.62 / 0.62 do. At VDC 0.2 V none does. At VDC 0.3 V none does.

The study made 96 runs and one traced rerun.
