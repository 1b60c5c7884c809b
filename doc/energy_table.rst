.. Written by herecov/sim/energy.py (make energy-table) from the report of make energy; rerun it instead of editing.

pfal_buf
~~~~~~~~

======  =======  =======  ==========================  ==============  =========  ========  ========
corner  f (MHz)  VDC (V)  delivered (fJ)              recovered (fJ)  recovered  net (fJ)  VDC (fJ)
======  =======  =======  ==========================  ==============  =========  ========  ========
tt      100      0.25     7.380                       6.924           94%        0.455     +0.0000
tt      500      0.25     7.773                       6.634           85%        1.139     -0.0000
tt      1000     0.25     7.999                       6.332           79%        1.667     -0.0000
ss      100      0.25     6.073                       5.564           92%        0.508     -0.0000
ss      500      0.25     6.468                       5.217           81%        1.251     -0.0000
ss      1000     0.25     loses data in 4 of 6 holds
======  =======  =======  ==========================  ==============  =========  ========  ========

pfal_xor2
~~~~~~~~~

======  =======  =======  ===========================  ==============  =========  ========  ========
corner  f (MHz)  VDC (V)  delivered (fJ)               recovered (fJ)  recovered  net (fJ)  VDC (fJ)
======  =======  =======  ===========================  ==============  =========  ========  ========
tt      100      0.25     11.680                       9.741           83%        1.939     +0.0001
tt      500      0.25     12.749                       9.367           73%        3.382     +0.0000
tt      1000     0.25     loses data in 8 of 12 holds
ss      100      0.25     9.812                        7.875           80%        1.937     +0.0001
ss      500      0.25     loses data in 3 of 12 holds
ss      1000     0.25     loses data in 6 of 12 holds
======  =======  =======  ===========================  ==============  =========  ========  ========

pfal_maj3
~~~~~~~~~

======  =======  =======  ============================  ==============  =========  ========  ========
corner  f (MHz)  VDC (V)  delivered (fJ)                recovered (fJ)  recovered  net (fJ)  VDC (fJ)
======  =======  =======  ============================  ==============  =========  ========  ========
tt      100      0.25     15.743                        12.185          77%        3.557     +0.0001
tt      500      0.25     16.829                        11.764          70%        5.065     +0.0000
tt      1000     0.25     loses data in 14 of 24 holds
ss      100      0.25     13.169                        9.895           75%        3.274     +0.0000
ss      500      0.25     loses data in 12 of 24 holds
ss      1000     0.25     loses data in 16 of 24 holds
======  =======  =======  ============================  ==============  =========  ========  ========

dcdb_xor2
~~~~~~~~~

======  =======  =======  ============================  ==============  =========  ========  ========
corner  f (MHz)  VDC (V)  delivered (fJ)                recovered (fJ)  recovered  net (fJ)  VDC (fJ)
======  =======  =======  ============================  ==============  =========  ========  ========
tt      100      0.1      14.792                        11.005          74%        3.786     -0.0018
tt      100      0.2      14.731                        10.867          74%        3.864     -0.0011
tt      100      0.25     14.705                        10.826          74%        3.878     -0.0011
tt      100      0.3      14.691                        10.807          74%        3.884     -0.0013
tt      500      0.1      loses data in 11 of 12 holds
tt      500      0.2      loses data in 11 of 12 holds
tt      500      0.25     loses data in 11 of 12 holds
tt      500      0.3      loses data in 9 of 12 holds
tt      1000     0.1      loses data in 6 of 12 holds
tt      1000     0.2      loses data in 6 of 12 holds
tt      1000     0.25     loses data in 6 of 12 holds
tt      1000     0.3      loses data in 6 of 12 holds
ss      100      0.1      12.470                        8.516           68%        3.954     -0.0073
ss      100      0.2      12.457                        8.410           68%        4.048     -0.0026
ss      100      0.25     12.461                        8.392           67%        4.069     -0.0019
ss      100      0.3      loses data in 1 of 12 holds
ss      500      0.1      loses data in 6 of 12 holds
ss      500      0.2      loses data in 6 of 12 holds
ss      500      0.25     loses data in 6 of 12 holds
ss      500      0.3      loses data in 1 of 12 holds
ss      1000     0.1      loses data in 6 of 12 holds
ss      1000     0.2      loses data in 6 of 12 holds
ss      1000     0.25     loses data in 6 of 12 holds
ss      1000     0.3      loses data in 1 of 12 holds
======  =======  =======  ============================  ==============  =========  ========  ========

Fixed and adiabatic parts
~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ==========  ================  =============================
cell       corner  fixed (fJ)  per 100 MHz (fJ)  fixed share at 100 MHz
=========  ======  ==========  ================  =============================
pfal_buf   tt      0.284       0.171             62%
pfal_buf   ss      0.323       0.186             63%
pfal_xor2  tt      1.578       0.361             81%
pfal_xor2  ss                                    no figure at both frequencies
pfal_maj3  tt      3.180       0.377             89%
pfal_maj3  ss                                    no figure at both frequencies
dcdb_xor2  tt                                    no figure at both frequencies
dcdb_xor2  ss                                    no figure at both frequencies
=========  ======  ==========  ================  =============================

DCDB against PFAL
~~~~~~~~~~~~~~~~~

======  =======  =======  ==============  ==============  ===========  ===============  ===============  =================
corner  f (MHz)  VDC (V)  pfal_xor2 (fJ)  dcdb_xor2 (fJ)  DCDB / PFAL  paper PFAL (fJ)  paper DCDB (fJ)  paper DCDB / PFAL
======  =======  =======  ==============  ==============  ===========  ===============  ===============  =================
tt      100      0.1      1.939           3.788           1.95         0.263            0.248            0.94
tt      100      0.2      1.939           3.865           1.99         0.263            0.188            0.72
tt      100      0.25     1.939           3.879           2.00         0.263            0.185            0.70
tt      100      0.3      1.939           3.885           2.00         0.263            0.191            0.73
tt      500      0.1      3.382           loses data                   0.456            0.418            0.92
tt      500      0.2      3.382           loses data                   0.456            0.408            0.89
tt      500      0.25     3.382           loses data                   0.456            0.402            0.88
tt      500      0.3      3.382           loses data                   0.456            0.413            0.91
tt      1000     0.1      loses data      loses data                   0.732            0.675            0.92
tt      1000     0.2      loses data      loses data                   0.732            0.670            0.92
tt      1000     0.25     loses data      loses data                   0.732            0.673            0.92
tt      1000     0.3      loses data      loses data                   0.732            0.679            0.93
ss      100      0.1      1.937           3.962           2.04
ss      100      0.2      1.937           4.050           2.09
ss      100      0.25     1.937           4.071           2.10
ss      100      0.3      1.937           loses data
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
tt      100      11.680                    vdc                       0.035            0.00030%
tt      500      12.749                    vdc                       0.020            0.00016%
tt      1000                                                                          loses data at both VDC values
ss      100      9.812                     vdc                       0.030            0.00031%
ss      500                                                                           loses data at both VDC values
ss      1000                                                                          loses data at both VDC values
======  =======  ========================  ========================  ===============  =============================
