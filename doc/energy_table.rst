.. Written by herecov/sim/energy.py (make energy-table) from the report of make energy; rerun it instead of editing.

pfal_buf
~~~~~~~~

======  =======  =======  ==========================  ==============  =========  ========  ========
corner  f (MHz)  VDC (V)  delivered (fJ)              recovered (fJ)  recovered  net (fJ)  VDC (fJ)
======  =======  =======  ==========================  ==============  =========  ========  ========
tt      100      0.25     6.967                       6.519           94%        0.448     -0.0000
tt      500      0.25     7.359                       6.211           84%        1.148     -0.0000
tt      1000     0.25     7.588                       5.884           78%        1.703     -0.0000
ss      100      0.25     5.739                       5.234           91%        0.505     -0.0000
ss      500      0.25     6.142                       4.864           79%        1.278     -0.0000
ss      1000     0.25     loses data in 5 of 6 holds
======  =======  =======  ==========================  ==============  =========  ========  ========

pfal_xor2
~~~~~~~~~

======  =======  =======  ===========================  ==============  =========  ========  ========
corner  f (MHz)  VDC (V)  delivered (fJ)               recovered (fJ)  recovered  net (fJ)  VDC (fJ)
======  =======  =======  ===========================  ==============  =========  ========  ========
tt      100      0.25     14.508                       10.669          74%        3.839     +0.0001
tt      500      0.25     15.646                       10.183          65%        5.463     +0.0000
tt      1000     0.25     loses data in 6 of 12 holds
ss      100      0.25     12.222                       8.677           71%        3.545     +0.0000
ss      500      0.25     loses data in 3 of 12 holds
ss      1000     0.25     loses data in 6 of 12 holds
======  =======  =======  ===========================  ==============  =========  ========  ========

pfal_maj3
~~~~~~~~~

======  =======  =======  ============================  ==============  =========  ========  ========
corner  f (MHz)  VDC (V)  delivered (fJ)                recovered (fJ)  recovered  net (fJ)  VDC (fJ)
======  =======  =======  ============================  ==============  =========  ========  ========
tt      100      0.25     22.443                        14.547          65%        7.896     +0.0001
tt      500      0.25     23.265                        13.926          60%        9.340     +0.0000
tt      1000     0.25     loses data in 14 of 24 holds
ss      100      0.25     18.596                        11.879          64%        6.717     +0.0001
ss      500      0.25     loses data in 14 of 24 holds
ss      1000     0.25     loses data in 22 of 24 holds
======  =======  =======  ============================  ==============  =========  ========  ========

dcdb_xor2
~~~~~~~~~

======  =======  =======  ============================  ==============  =========  ========  ========
corner  f (MHz)  VDC (V)  delivered (fJ)                recovered (fJ)  recovered  net (fJ)  VDC (fJ)
======  =======  =======  ============================  ==============  =========  ========  ========
tt      100      0.1      loses data in 16 of 36 holds
tt      100      0.2      loses data in 8 of 36 holds
tt      100      0.25     loses data in 4 of 36 holds
tt      100      0.3      14.742                        10.792          73%        3.949     -0.0013
tt      500      0.1      loses data in 35 of 36 holds
tt      500      0.2      loses data in 34 of 36 holds
tt      500      0.25     loses data in 34 of 36 holds
tt      500      0.3      loses data in 32 of 36 holds
tt      1000     0.1      loses data in 29 of 36 holds
tt      1000     0.2      loses data in 29 of 36 holds
tt      1000     0.25     loses data in 29 of 36 holds
tt      1000     0.3      loses data in 29 of 36 holds
ss      100      0.1      loses data in 20 of 36 holds
ss      100      0.2      loses data in 10 of 36 holds
ss      100      0.25     loses data in 1 of 36 holds
ss      100      0.3      loses data in 3 of 36 holds
ss      500      0.1      loses data in 29 of 36 holds
ss      500      0.2      loses data in 29 of 36 holds
ss      500      0.25     loses data in 29 of 36 holds
ss      500      0.3      loses data in 3 of 36 holds
ss      1000     0.1      loses data in 32 of 36 holds
ss      1000     0.2      loses data in 30 of 36 holds
ss      1000     0.25     loses data in 30 of 36 holds
ss      1000     0.3      loses data in 3 of 36 holds
======  =======  =======  ============================  ==============  =========  ========  ========

Fixed and adiabatic parts
~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ==========  ================  =============================
cell       corner  fixed (fJ)  per 100 MHz (fJ)  fixed share at 100 MHz
=========  ======  ==========  ================  =============================
pfal_buf   tt      0.273       0.175             61%
pfal_buf   ss      0.311       0.193             62%
pfal_xor2  tt      3.433       0.406             89%
pfal_xor2  ss                                    no figure at both frequencies
pfal_maj3  tt      7.535       0.361             95%
pfal_maj3  ss                                    no figure at both frequencies
dcdb_xor2  tt                                    no figure at both frequencies
dcdb_xor2  ss                                    no figure at both frequencies
=========  ======  ==========  ================  =============================

DCDB against PFAL
~~~~~~~~~~~~~~~~~

======  =======  =======  ==============  ==============  ===========  ===============  ===============  =================
corner  f (MHz)  VDC (V)  pfal_xor2 (fJ)  dcdb_xor2 (fJ)  DCDB / PFAL  paper PFAL (fJ)  paper DCDB (fJ)  paper DCDB / PFAL
======  =======  =======  ==============  ==============  ===========  ===============  ===============  =================
tt      100      0.1      3.839           loses data                   0.263            0.248            0.94
tt      100      0.2      3.839           loses data                   0.263            0.188            0.72
tt      100      0.25     3.839           loses data                   0.263            0.185            0.70
tt      100      0.3      3.839           3.951           1.03         0.263            0.191            0.73
tt      500      0.1      5.463           loses data                   0.456            0.418            0.92
tt      500      0.2      5.463           loses data                   0.456            0.408            0.89
tt      500      0.25     5.463           loses data                   0.456            0.402            0.88
tt      500      0.3      5.463           loses data                   0.456            0.413            0.91
tt      1000     0.1      loses data      loses data                   0.732            0.675            0.92
tt      1000     0.2      loses data      loses data                   0.732            0.670            0.92
tt      1000     0.25     loses data      loses data                   0.732            0.673            0.92
tt      1000     0.3      loses data      loses data                   0.732            0.679            0.93
ss      100      0.1      3.545           loses data
ss      100      0.2      3.545           loses data
ss      100      0.25     3.545           loses data
ss      100      0.3      3.545           loses data
ss      500      0.1      loses data      loses data
ss      500      0.2      loses data      loses data
ss      500      0.25     loses data      loses data
ss      500      0.3      loses data      loses data
ss      1000     0.1      loses data      loses data
ss      1000     0.2      loses data      loses data
ss      1000     0.25     loses data      loses data
ss      1000     0.3      loses data      loses data
======  =======  =======  ==============  ==============  ===========  ===============  ===============  =================

pfal_xor2 at VDC 0.25 V and 0.1 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  =======  ========================  ========================  ===============  =============================
corner  f (MHz)  delivered at 0.25 V (fJ)  figure that differs most  difference (aJ)  share of delivered
======  =======  ========================  ========================  ===============  =============================
tt      100      14.508                    vdc                       0.034            0.00024%
tt      500      15.646                    vdc                       0.000            0.00000%
tt      1000                                                                          loses data at both VDC values
ss      100      12.222                    vdc                       0.022            0.00018%
ss      500                                                                           loses data at both VDC values
ss      1000                                                                          loses data at both VDC values
======  =======  ========================  ========================  ===============  =============================
