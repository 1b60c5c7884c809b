.. Written by herecov/sim/dcdb_study.py; rerun ``python -m herecov.sim.dcdb_study`` instead of editing.

Levels at 100 MHz, as highest 0 / lowest 1 in volts over every judged hold:

=============================  ======  =====  ===================  ===================  ===================  ===================
tree / latch NMOS / foot (um)  corner  mode   VDC 0.1 V            VDC 0.2 V            VDC 0.25 V           VDC 0.3 V
=============================  ======  =====  ===================  ===================  ===================  ===================
1.05 / 0.30 / 0.30             tt      chain  0.556 / 1.200 holds  0.629 / 1.200 apart  0.644 / 1.200 apart  0.649 / 1.200 apart
1.05 / 0.30 / 0.30             tt      gate   0.579 / 1.200 holds  0.667 / 1.201 apart  0.701 / 1.201 apart  0.716 / 1.201 apart
1.05 / 0.30 / 0.30             ss      chain  0.668 / 0.798 apart  0.683 / 0.784 apart  0.684 / 0.783 apart  0.685 / 0.783 apart
1.05 / 0.30 / 0.30             ss      gate   0.648 / 0.906 apart  0.671 / 0.899 apart  0.675 / 0.898 apart  0.676 / 0.898 apart
1.05 / 0.62 / 0.62             tt      chain  0.521 / 1.200 holds  0.619 / 1.200 apart  0.644 / 1.200 apart  0.654 / 1.200 apart
1.05 / 0.62 / 0.62             tt      gate   0.540 / 1.200 holds  0.632 / 1.200 apart  0.678 / 1.201 apart  0.706 / 1.201 apart
1.05 / 0.62 / 0.62             ss      chain  0.684 / 0.760 apart  0.701 / 0.757 apart  0.701 / 0.759 apart  0.701 / 0.759 apart
1.05 / 0.62 / 0.62             ss      gate   0.623 / 0.872 apart  0.666 / 0.855 apart  0.672 / 0.853 apart  0.675 / 0.852 apart
0.50 / 0.30 / 0.30             tt      chain  0.671 / 1.149 apart  0.731 / 1.090 apart  0.740 / 1.081 apart  0.750 / 1.075 apart
0.50 / 0.30 / 0.30             tt      gate   0.684 / 1.129 apart  0.737 / 1.068 apart  0.768 / 1.059 apart  0.795 / 1.056 apart
0.50 / 0.30 / 0.30             ss      chain  1.083 / 0.378 lost   1.083 / 0.410 lost   1.083 / 0.411 lost   1.084 / 0.417 lost
0.50 / 0.30 / 0.30             ss      gate   0.770 / 0.724 lost   0.798 / 0.709 lost   0.800 / 0.708 lost   0.801 / 0.708 lost
0.30 / 0.30 / 0.30             tt      chain  0.755 / 0.965 apart  0.804 / 0.896 apart  0.807 / 0.894 apart  0.809 / 0.893 apart
0.30 / 0.30 / 0.30             tt      gate   0.786 / 0.893 apart  0.814 / 0.884 apart  0.835 / 0.883 apart  0.844 / 0.882 apart
0.30 / 0.30 / 0.30             ss      chain  1.081 / 0.372 lost   1.082 / 0.414 lost   1.082 / 0.420 lost   1.083 / 0.423 lost
0.30 / 0.30 / 0.30             ss      gate   1.081 / 0.541 lost   1.084 / 0.618 lost   1.085 / 0.622 lost   1.086 / 0.623 lost
=============================  ======  =====  ===================  ===================  ===================  ===================

Highest frequency at which the chain follows its data, in MHz, of 100, 150, 200:

=============================  ======  ===========  =========  ==========  =========
tree / latch NMOS / foot (um)  corner  VDC 0.1 V    VDC 0.2 V  VDC 0.25 V  VDC 0.3 V
=============================  ======  ===========  =========  ==========  =========
1.05 / 0.30 / 0.30             tt      200 or more  150        150         150
1.05 / 0.30 / 0.30             ss      100          100        100         100
1.05 / 0.62 / 0.62             tt      150          150        150         150
1.05 / 0.62 / 0.62             ss      100          100        100         100
0.50 / 0.30 / 0.30             tt      100          100        100         100
0.50 / 0.30 / 0.30             ss      below 100    below 100  below 100   below 100
0.30 / 0.30 / 0.30             tt      100          100        100         100
0.30 / 0.30 / 0.30             ss      below 100    below 100  below 100   below 100
=============================  ======  ===========  =========  ==========  =========

Swing of 1.05 / 0.30 / 0.30 at 100 MHz, the worst of the chain and the gate:

======  =======  =============  ============  =======================
corner  VDC (V)  highest 0 (V)  lowest 1 (V)  highest frequency (MHz)
======  =======  =============  ============  =======================
tt      0.1      0.579          1.200         200 or more
tt      0.2      0.667          1.200         150
tt      0.25     0.701          1.200         150
tt      0.3      0.716          1.200         150
ss      0.1      0.668          0.798         100
ss      0.2      0.683          0.784         100
ss      0.25     0.684          0.783         100
ss      0.3      0.685          0.783         100
======  =======  =============  ============  =======================

Highest 0 / lowest 1 of each chain stage at 100 MHz and VDC 0.25 V, in volts:

=============================  ======  ===========  ===========  ===========  ===========  ===========  ===========
tree / latch NMOS / foot (um)  corner  stage 1      stage 2      stage 3      stage 4      stage 5      stage 6
=============================  ======  ===========  ===========  ===========  ===========  ===========  ===========
1.05 / 0.30 / 0.30             tt      0.64 / 1.20  0.39 / 1.20  0.63 / 1.20  0.38 / 1.20  0.64 / 1.20  0.39 / 1.20
1.05 / 0.62 / 0.62             tt      0.64 / 1.20  0.41 / 1.20  0.63 / 1.20  0.40 / 1.20  0.64 / 1.20  0.40 / 1.20
0.50 / 0.30 / 0.30             tt      0.74 / 1.08  0.52 / 1.20  0.69 / 1.20  0.49 / 1.20  0.71 / 1.17  0.50 / 1.20
0.30 / 0.30 / 0.30             tt      0.81 / 0.89  0.63 / 1.20  0.73 / 1.14  0.55 / 1.20  0.75 / 1.07  0.56 / 1.20
1.05 / 0.30 / 0.30             ss      0.63 / 0.91  0.37 / 1.08  0.66 / 0.82  0.42 / 1.08  0.68 / 0.78  0.46 / 1.08
1.05 / 0.62 / 0.62             ss      0.63 / 0.86  0.40 / 1.08  0.69 / 0.77  0.48 / 1.08  0.70 / 0.76  0.51 / 1.08
0.50 / 0.30 / 0.30             ss      0.75 / 0.72  0.70 / 0.74  1.08 / 0.54  1.08 / 0.48  1.08 / 0.41  1.08 / 0.42
0.30 / 0.30 / 0.30             ss      0.89 / 0.67  1.08 / 0.53  1.08 / 0.58  1.08 / 0.43  1.08 / 0.42  1.08 / 0.42
=============================  ======  ===========  ===========  ===========  ===========  ===========  ===========

Low rail of the first chain stages of 1.05 / 0.30 / 0.30 at tt, 100 MHz and VDC 0.25 V, at the ends of their quarters, in volts:

=====  =============  ===========================  ================  ==============  ===============  ==================  ==============  ===============
stage  value          input's low rail, wait ends  low, wait starts  low, wait ends  FOOT, wait ends  low, evaluate ends  low, hold ends  FOOT, hold ends
=====  =============  ===========================  ================  ==============  ===============  ==================  ==============  ===============
1      1 after 0 0 1  0.00                         0.41              0.32            0.35             0.57                0.61            0.61
2      1 after 0 0 1  0.57                         0.13              0.00            0.07             0.39                0.37            0.37
3      1 after 0 0 1  0.39                         0.41              0.31            0.34             0.56                0.60            0.60
1      0 after 1 1 1  0.00                         0.68              0.38            0.22             0.60                0.63            0.63
2      0 after 1 1 1  0.60                         0.47              0.00            0.05             0.41                0.38            0.38
3      0 after 1 1 1  0.41                         0.66              0.38            0.21             0.59                0.62            0.62
=====  =============  ===========================  ================  ==============  ===============  ==================  ==============  ===============

No size holds every low rail below PCK/2 and every high rail above it at tt and 100 MHz with VDC at 0.25 V. At VDC 0.1 V, 1.05 / 0.30 / 0.30 and 1.05 / 0.62 / 0.62 do. At VDC 0.2 V none does. At VDC 0.3 V none does.

The study made 96 runs and one traced rerun.
