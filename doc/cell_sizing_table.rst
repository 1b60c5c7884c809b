.. Written by herecov/sim/cell_sizing.py from the results of ``make cell-sizing``; rerun it instead of editing.

pfal_buf
^^^^^^^^

=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============
tree (um)  at PCK (um)  latch NMOS (um)  latch PMOS (um)  net (fJ)  recovered  gate tt (MHz)  chain tt (MHz)  gate ss (MHz)  chain ss (MHz)
=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============
0.30                    0.30             0.50             0.449     93%        625            625             300            300
0.40                    0.30             0.50             0.449     93%        750            750             400            300
0.50                    0.30             0.50             0.453     94%        750            750             400            400
0.30                    0.30             0.30             0.487     92%        500            500             200            200
0.40                    0.30             0.30             0.492     92%        500            500             300            300
0.50                    0.30             0.30             0.501     93%        625            625             300            300
0.50                    0.40             0.50             0.482     93%        750            750             400            400
0.30                    0.30             0.80             0.462     93%        750            750             400            400
0.40                    0.30             0.80             0.457     94%        750            750             400            400
0.50                    0.30             0.80             0.455     94%        750            750             500            500
0.70                    0.30             0.80             0.466     94%        1000 or more   1000 or more    500            500
0.40                    0.30             0.90             0.468     94%        750            750             400            400
0.50                    0.30             0.90             0.465     94%        1000 or more   1000 or more    500            500
0.60                    0.30             0.50             0.461     94%        750            750             400            400
0.70                    0.30             0.50             0.475     94%        750            750             400            400
0.90                    0.30             0.50             0.500     94%        750            750             500            400
1.15                    0.30             0.50             0.543     94%        750            750             500            500
=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============

pfal_xor2
^^^^^^^^^

=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============
tree (um)  at PCK (um)  latch NMOS (um)  latch PMOS (um)  net (fJ)  recovered  gate tt (MHz)  chain tt (MHz)  gate ss (MHz)  chain ss (MHz)
=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============
0.50                    0.30             0.50             2.304     81%        500            400             200            200
0.50                    0.30             0.30             2.408     80%        300            300             100            100
0.50                    0.40             0.50             2.349     81%        500            400             200            200
0.40       0.70         0.30             0.50             2.322     81%        500            400             200            200
0.30       0.50         0.30             0.50             1.939     83%        500            400             200            200
0.70       0.40         0.30             0.50             2.683     79%        400            300             200            200
0.50       0.30         0.30             0.50             2.169     82%        400            300             200            100
0.30                    0.30             0.50             1.771     84%        400            300             200            100
0.40                    0.30             0.50             2.036     83%        400            400             200            200
0.70                    0.30             0.50             2.902     78%        500            400             200            200
0.90                    0.30             0.50             3.450     76%        500            500             200            200
1.05                    0.30             0.50             3.915     74%        500            500             200            200
0.70                    0.30             0.30             3.016     77%        400            300             200            100
=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============

pfal_maj3
^^^^^^^^^

=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============
tree (um)  at PCK (um)  latch NMOS (um)  latch PMOS (um)  net (fJ)  recovered  gate tt (MHz)  chain tt (MHz)  gate ss (MHz)  chain ss (MHz)
=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============
0.50                    0.30             0.30             3.991     76%        300            400             200            200
0.50                    0.30             0.50             3.891     76%        400            500             200            200
0.50                    0.40             0.30             4.045     75%        300            400             200            200
0.40       0.70         0.30             0.30             4.525     74%        400            400             200            200
0.30       0.50         0.30             0.30             3.557     77%        400            400             200            200
0.70       0.40         0.30             0.30             4.206     74%        300            300             100            100
0.50       0.30         0.30             0.30             3.357     78%        300            300             100            100
0.30                    0.30             0.30             2.847     80%        300            300             100            100
0.40                    0.30             0.30             3.417     78%        300            300             100            100
0.70                    0.30             0.30             5.194     72%        400            400             200            200
0.90                    0.30             0.30             6.361     68%        400            400             200            200
1.15                    0.30             0.30             7.906     65%        400            400             200            200
0.70                    0.30             0.50             5.080     73%        500            500             200            200
=========  ===========  ===============  ===============  ========  =========  =============  ==============  =============  ==============

Choice
^^^^^^

=========  ==============  =========================================  ================  ================  =====================  ==================  ==================
cell       stated f (MHz)  picked size (um)                           net at 1 fF (fJ)  net at 4 fF (fJ)  first-drawn size (um)  first at 1 fF (fJ)  first at 4 fF (fJ)
=========  ==============  =========================================  ================  ================  =====================  ==================  ==================
pfal_buf   500             0.50 / 0.30 / 0.80 (wider than the first)  0.455             0.903             0.50 / 0.30 / 0.50     0.453               1.009
pfal_xor2  200             0.50, 0.30 / 0.30 / 0.50                   1.939             2.625             1.05 / 0.30 / 0.50     3.915               4.458
pfal_maj3  200             0.50, 0.30 / 0.30 / 0.30                   3.557             4.342             1.15 / 0.30 / 0.30     7.906               8.457
=========  ==============  =========================================  ================  ================  =====================  ==================  ==================

Expected energy
^^^^^^^^^^^^^^^

=========  =====================  ===========  =============  ========================================================================
cell       expected at most (fJ)  picked (fJ)  result         what limits it
=========  =====================  ===========  =============  ========================================================================
pfal_buf   0.450                  0.455        over by 0.005  0.30 / 0.30 / 0.50 takes 0.449 fJ but the gate at ss works up to 300 MHz
pfal_xor2  2.400                  1.939        reached
pfal_maj3  5.000                  3.557        reached
=========  =====================  ===========  =============  ========================================================================

Lower frequencies
^^^^^^^^^^^^^^^^^

=========  =======  ======================  ================  ===========================
cell       f (MHz)  least-energy size (um)  net at 1 fF (fJ)  saves against the pick (fJ)
=========  =======  ======================  ================  ===========================
pfal_buf   100      0.30 / 0.30 / 0.50      0.449             0.007 (1%)
pfal_buf   200      0.30 / 0.30 / 0.50      0.449             0.007 (1%)
pfal_buf   300      0.30 / 0.30 / 0.50      0.449             0.007 (1%)
pfal_buf   400      0.50 / 0.30 / 0.50      0.453             0.002 (0%)
pfal_xor2  100      0.30 / 0.30 / 0.50      1.771             0.168 (9%)
pfal_maj3  100      0.30 / 0.30 / 0.30      2.847             0.710 (20%)
=========  =======  ======================  ================  ===========================

Against the energy grid
^^^^^^^^^^^^^^^^^^^^^^^

=========  ========================  ==========  ================  ==========
cell       library's size (um)       sweep (fJ)  energy grid (fJ)  difference
=========  ========================  ==========  ================  ==========
pfal_buf   0.50 / 0.30 / 0.80        0.455       0.455             +0.1%
pfal_xor2  0.50, 0.30 / 0.30 / 0.50  1.939       1.939             +0.0%
pfal_maj3  0.50, 0.30 / 0.30 / 0.30  3.557       3.557             +0.0%
=========  ========================  ==========  ================  ==========
