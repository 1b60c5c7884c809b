.. Written by herecov/sim/operating_range.py (make bench); rerun it instead of editing.

============================  ======  =======  =======================
cell and mode                 corner  VDC (V)  highest working f (MHz)
============================  ======  =======  =======================
pfal_buf gate                 tt               1000
pfal_buf gate                 ss               500
pfal_buf chain                tt               1000
pfal_buf chain                ss               500
pfal_xor2 gate                tt               625
pfal_xor2 gate                ss               275
pfal_maj3 gate                tt               500
pfal_maj3 gate                ss               200
dcdb_xor2 gate                tt      0.1      200
dcdb_xor2 gate                tt      0.2      200
dcdb_xor2 gate                tt      0.25     275
dcdb_xor2 gate                tt      0.3      275
dcdb_xor2 gate                ss      0.1      125
dcdb_xor2 gate                ss      0.2      150
dcdb_xor2 gate                ss      0.25     150
dcdb_xor2 gate                ss      0.3      none
dcdb_xor2 chain               tt      0.1      none
dcdb_xor2 chain               tt      0.2      none
dcdb_xor2 chain               tt      0.25     125
dcdb_xor2 chain               tt      0.3      150
dcdb_xor2 chain               ss      0.1      none
dcdb_xor2 chain               ss      0.2      none
dcdb_xor2 chain               ss      0.25     none
dcdb_xor2 chain               ss      0.3      none
dcdb_xor2 gate into pfal_buf  ss      0.25     150
============================  ======  =======  =======================

============================  ======  =======  =======  ====================  ============  =============
cell and mode                 corner  VDC (V)  f (MHz)  result                lowest 1 (V)  highest 0 (V)
============================  ======  =======  =======  ====================  ============  =============
pfal_buf gate                 tt               100      follows               1.201         0.000
pfal_buf gate                 tt               200      follows               1.201         0.001
pfal_buf gate                 tt               500      follows               1.202         0.002
pfal_buf gate                 tt               1000     follows               1.199         0.009
pfal_buf gate                 ss               100      follows               1.081         0.001
pfal_buf gate                 ss               200      follows               1.081         0.001
pfal_buf gate                 ss               500      follows               1.083         0.004
pfal_buf gate                 ss               625      loses data, 1 of 6    0.887         0.215
pfal_buf gate                 ss               750      loses data, 4 of 6    0.414         0.727
pfal_buf gate                 ss               875      loses data, 4 of 6    0.008         1.085
pfal_buf gate                 ss               1000     loses data, 5 of 6    0.010         1.093
pfal_buf chain                tt               100      follows               1.201         0.000
pfal_buf chain                tt               200      follows               1.201         0.001
pfal_buf chain                tt               500      follows               1.202         0.003
pfal_buf chain                tt               1000     follows               1.192         0.012
pfal_buf chain                ss               100      follows               1.080         0.001
pfal_buf chain                ss               200      follows               1.081         0.002
pfal_buf chain                ss               500      follows               1.080         0.005
pfal_buf chain                ss               625      loses data, 3 of 72   0.946         0.143
pfal_buf chain                ss               750      loses data, 42 of 72  0.002         1.092
pfal_buf chain                ss               875      loses data, 46 of 72  0.003         1.093
pfal_buf chain                ss               1000     loses data, 42 of 72  0.004         1.094
pfal_xor2 gate                tt               100      follows               1.200         0.000
pfal_xor2 gate                tt               200      follows               1.200         0.000
pfal_xor2 gate                tt               500      follows               1.193         0.005
pfal_xor2 gate                tt               625      follows               1.112         0.095
pfal_xor2 gate                tt               750      loses data, 2 of 12   0.907         0.289
pfal_xor2 gate                tt               875      loses data, 3 of 12   0.754         0.449
pfal_xor2 gate                tt               1000     loses data, 6 of 12   0.667         0.537
pfal_xor2 gate                ss               100      follows               1.080         0.000
pfal_xor2 gate                ss               200      follows               1.080         -0.001
pfal_xor2 gate                ss               275      follows               1.071         0.012
pfal_xor2 gate                ss               350      loses data, 1 of 12   0.941         0.144
pfal_xor2 gate                ss               425      loses data, 3 of 12   0.720         0.373
pfal_xor2 gate                ss               500      loses data, 3 of 12   0.621         0.472
pfal_xor2 gate                ss               1000     loses data, 6 of 12   0.006         1.079
pfal_maj3 gate                tt               100      follows               1.198         0.000
pfal_maj3 gate                tt               200      follows               1.197         0.001
pfal_maj3 gate                tt               500      follows               1.124         0.025
pfal_maj3 gate                tt               625      loses data, 4 of 24   0.764         0.365
pfal_maj3 gate                tt               750      loses data, 10 of 24  0.608         0.540
pfal_maj3 gate                tt               875      loses data, 13 of 24  0.187         0.916
pfal_maj3 gate                tt               1000     loses data, 14 of 24  0.014         1.151
pfal_maj3 gate                ss               100      follows               1.078         0.001
pfal_maj3 gate                ss               200      follows               1.076         0.001
pfal_maj3 gate                ss               275      loses data, 2 of 24   0.860         0.149
pfal_maj3 gate                ss               350      loses data, 9 of 24   0.556         0.484
pfal_maj3 gate                ss               425      loses data, 11 of 24  0.325         0.718
pfal_maj3 gate                ss               500      loses data, 14 of 24  0.021         1.014
pfal_maj3 gate                ss               1000     loses data, 22 of 24  0.133         0.883
dcdb_xor2 gate                tt      0.1      100      follows               1.202         0.433
dcdb_xor2 gate                tt      0.1      200      follows               1.204         0.512
dcdb_xor2 gate                tt      0.1      275      loses data, 7 of 12   1.118         0.628
dcdb_xor2 gate                tt      0.1      350      loses data, 12 of 12  0.759         0.844
dcdb_xor2 gate                tt      0.1      425      loses data, 12 of 12  0.644         0.925
dcdb_xor2 gate                tt      0.1      500      loses data, 12 of 12  0.643         1.000
dcdb_xor2 gate                tt      0.1      1000     loses data, 6 of 12   0.433         1.223
dcdb_xor2 gate                tt      0.2      100      follows               1.202         0.482
dcdb_xor2 gate                tt      0.2      200      follows               1.203         0.559
dcdb_xor2 gate                tt      0.2      275      loses data, 3 of 12   1.113         0.674
dcdb_xor2 gate                tt      0.2      350      loses data, 12 of 12  0.758         0.850
dcdb_xor2 gate                tt      0.2      425      loses data, 12 of 12  0.642         0.932
dcdb_xor2 gate                tt      0.2      500      loses data, 11 of 12  0.646         0.991
dcdb_xor2 gate                tt      0.2      1000     loses data, 6 of 12   0.434         1.223
dcdb_xor2 gate                tt      0.25     100      follows               1.202         0.497
dcdb_xor2 gate                tt      0.25     200      follows               1.203         0.566
dcdb_xor2 gate                tt      0.25     275      follows               1.113         0.683
dcdb_xor2 gate                tt      0.25     350      loses data, 9 of 12   0.757         0.850
dcdb_xor2 gate                tt      0.25     425      loses data, 12 of 12  0.642         0.932
dcdb_xor2 gate                tt      0.25     500      loses data, 11 of 12  0.646         0.991
dcdb_xor2 gate                tt      0.25     1000     loses data, 6 of 12   0.434         1.223
dcdb_xor2 gate                tt      0.3      100      follows               1.202         0.504
dcdb_xor2 gate                tt      0.3      200      follows               1.203         0.569
dcdb_xor2 gate                tt      0.3      275      follows               1.113         0.685
dcdb_xor2 gate                tt      0.3      350      loses data, 4 of 12   0.757         0.850
dcdb_xor2 gate                tt      0.3      425      loses data, 10 of 12  0.642         0.932
dcdb_xor2 gate                tt      0.3      500      loses data, 9 of 12   0.646         0.991
dcdb_xor2 gate                tt      0.3      1000     loses data, 6 of 12   0.433         1.223
dcdb_xor2 gate                ss      0.1      100      follows               1.081         0.470
dcdb_xor2 gate                ss      0.1      125      follows               1.081         0.521
dcdb_xor2 gate                ss      0.1      150      loses data, 4 of 12   0.917         0.611
dcdb_xor2 gate                ss      0.1      175      loses data, 12 of 12  0.702         0.726
dcdb_xor2 gate                ss      0.1      200      loses data, 12 of 12  0.627         0.827
dcdb_xor2 gate                ss      0.1      500      loses data, 6 of 12   0.395         1.101
dcdb_xor2 gate                ss      0.1      1000     loses data, 8 of 12   0.349         1.087
dcdb_xor2 gate                ss      0.2      100      follows               1.080         0.501
dcdb_xor2 gate                ss      0.2      125      follows               1.078         0.550
dcdb_xor2 gate                ss      0.2      150      follows               0.918         0.625
dcdb_xor2 gate                ss      0.2      175      loses data, 3 of 12   0.697         0.733
dcdb_xor2 gate                ss      0.2      200      loses data, 11 of 12  0.628         0.826
dcdb_xor2 gate                ss      0.2      500      loses data, 6 of 12   0.395         1.101
dcdb_xor2 gate                ss      0.2      1000     loses data, 6 of 12   0.352         1.086
dcdb_xor2 gate                ss      0.25     100      follows               1.080         0.505
dcdb_xor2 gate                ss      0.25     125      follows               1.078         0.553
dcdb_xor2 gate                ss      0.25     150      follows               0.919         0.626
dcdb_xor2 gate                ss      0.25     175      loses data, 2 of 12   0.697         0.733
dcdb_xor2 gate                ss      0.25     200      loses data, 5 of 12   0.628         0.826
dcdb_xor2 gate                ss      0.25     500      loses data, 6 of 12   0.395         1.101
dcdb_xor2 gate                ss      0.25     1000     loses data, 6 of 12   0.352         1.086
dcdb_xor2 gate                ss      0.3      100      loses data, 1 of 12   1.080         0.506
dcdb_xor2 gate                ss      0.3      200      loses data, 1 of 12   0.628         0.826
dcdb_xor2 gate                ss      0.3      500      loses data, 1 of 12   0.395         1.101
dcdb_xor2 gate                ss      0.3      1000     loses data, 1 of 12   0.352         1.086
dcdb_xor2 chain               tt      0.1      100      loses data, 18 of 72  1.200         0.571
dcdb_xor2 chain               tt      0.1      200      loses data, 38 of 72  0.793         0.827
dcdb_xor2 chain               tt      0.1      500      loses data, 50 of 72  0.384         1.207
dcdb_xor2 chain               tt      0.1      1000     loses data, 62 of 72  0.372         1.195
dcdb_xor2 chain               tt      0.2      100      loses data, 3 of 72   1.201         0.648
dcdb_xor2 chain               tt      0.2      200      loses data, 38 of 72  0.742         0.856
dcdb_xor2 chain               tt      0.2      500      loses data, 47 of 72  0.387         1.207
dcdb_xor2 chain               tt      0.2      1000     loses data, 49 of 72  0.372         1.201
dcdb_xor2 chain               tt      0.25     100      follows               1.201         0.663
dcdb_xor2 chain               tt      0.25     125      follows               1.172         0.680
dcdb_xor2 chain               tt      0.25     150      loses data, 9 of 72   1.086         0.709
dcdb_xor2 chain               tt      0.25     175      loses data, 23 of 72  0.904         0.769
dcdb_xor2 chain               tt      0.25     200      loses data, 35 of 72  0.765         0.832
dcdb_xor2 chain               tt      0.25     500      loses data, 42 of 72  0.388         1.207
dcdb_xor2 chain               tt      0.25     1000     loses data, 46 of 72  0.373         1.201
dcdb_xor2 chain               tt      0.3      100      follows               1.201         0.671
dcdb_xor2 chain               tt      0.3      125      follows               1.170         0.688
dcdb_xor2 chain               tt      0.3      150      follows               1.083         0.717
dcdb_xor2 chain               tt      0.3      175      loses data, 7 of 72   0.898         0.772
dcdb_xor2 chain               tt      0.3      200      loses data, 21 of 72  0.793         0.830
dcdb_xor2 chain               tt      0.3      500      loses data, 42 of 72  0.388         1.207
dcdb_xor2 chain               tt      0.3      1000     loses data, 47 of 72  0.373         1.201
dcdb_xor2 chain               ss      0.1      100      loses data, 32 of 72  0.779         0.694
dcdb_xor2 chain               ss      0.1      200      loses data, 48 of 72  0.345         1.087
dcdb_xor2 chain               ss      0.1      500      loses data, 49 of 72  0.338         1.081
dcdb_xor2 chain               ss      0.1      1000     loses data, 48 of 72  0.289         1.052
dcdb_xor2 chain               ss      0.2      100      loses data, 23 of 72  0.776         0.702
dcdb_xor2 chain               ss      0.2      200      loses data, 44 of 72  0.362         1.087
dcdb_xor2 chain               ss      0.2      500      loses data, 46 of 72  0.338         1.080
dcdb_xor2 chain               ss      0.2      1000     loses data, 48 of 72  0.289         1.053
dcdb_xor2 chain               ss      0.25     100      loses data, 6 of 72   0.777         0.702
dcdb_xor2 chain               ss      0.25     200      loses data, 37 of 72  0.364         1.087
dcdb_xor2 chain               ss      0.25     500      loses data, 45 of 72  0.338         1.080
dcdb_xor2 chain               ss      0.25     1000     loses data, 48 of 72  0.289         1.053
dcdb_xor2 chain               ss      0.3      100      loses data, 6 of 72   0.777         0.702
dcdb_xor2 chain               ss      0.3      200      loses data, 6 of 72   0.365         1.087
dcdb_xor2 chain               ss      0.3      500      loses data, 6 of 72   0.338         1.080
dcdb_xor2 chain               ss      0.3      1000     loses data, 6 of 72   0.289         1.053
dcdb_xor2 gate into pfal_buf  ss      0.25     100      follows               1.078         0.496
dcdb_xor2 gate into pfal_buf  ss      0.25     125      follows               1.073         0.532
dcdb_xor2 gate into pfal_buf  ss      0.25     150      follows               0.888         0.605
dcdb_xor2 gate into pfal_buf  ss      0.25     175      loses data, 4 of 24   0.685         0.710
dcdb_xor2 gate into pfal_buf  ss      0.25     200      loses data, 9 of 24   0.611         0.832
dcdb_xor2 gate into pfal_buf  ss      0.25     500      loses data, 12 of 24  0.388         1.096
dcdb_xor2 gate into pfal_buf  ss      0.25     1000     loses data, 12 of 24  0.331         1.084
============================  ======  =======  =======  ====================  ============  =============

At half the time step, pfal_xor2 gate at ss: 275 MHz follows at the normal step and follows at half of it; 350 MHz loses data at the normal step and loses data, 1 of 12 at half of it. The highest working frequency stands.
