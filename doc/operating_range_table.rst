.. Written by herecov/sim/operating_range.py (make bench); rerun it instead of editing.

============================  ======  =======  =======================
cell and mode                 corner  VDC (V)  highest working f (MHz)
============================  ======  =======  =======================
pfal_buf gate                 tt               875
pfal_buf gate                 ss               500
pfal_buf chain                tt               875
pfal_buf chain                ss               500
pfal_xor2 gate                tt               500
pfal_xor2 gate                ss               200
pfal_xor2 chain               tt               425
pfal_xor2 chain               ss               200
pfal_maj3 gate                tt               350
pfal_maj3 gate                ss               200
pfal_maj3 chain               tt               350
pfal_maj3 chain               ss               200
dcdb_xor2 gate                tt      0.1      none
dcdb_xor2 gate                tt      0.2      100
dcdb_xor2 gate                tt      0.25     175
dcdb_xor2 gate                tt      0.3      275
dcdb_xor2 gate                ss      0.1      none
dcdb_xor2 gate                ss      0.2      150
dcdb_xor2 gate                ss      0.25     150
dcdb_xor2 gate                ss      0.3      none
dcdb_xor2 chain               tt      0.1      none
dcdb_xor2 chain               tt      0.2      125
dcdb_xor2 chain               tt      0.25     150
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
pfal_buf gate                 tt               100      follows               1.200         0.000
pfal_buf gate                 tt               200      follows               1.201         0.001
pfal_buf gate                 tt               500      follows               1.202         0.002
pfal_buf gate                 tt               625      follows               1.202         0.003
pfal_buf gate                 tt               750      follows               1.199         0.009
pfal_buf gate                 tt               875      follows               1.173         0.049
pfal_buf gate                 tt               1000     loses data, 2 of 6    1.031         0.251
pfal_buf gate                 ss               100      follows               1.080         0.001
pfal_buf gate                 ss               200      follows               1.081         0.001
pfal_buf gate                 ss               500      follows               1.010         0.130
pfal_buf gate                 ss               625      loses data, 5 of 6    0.059         1.055
pfal_buf gate                 ss               750      loses data, 4 of 6    0.009         1.087
pfal_buf gate                 ss               875      loses data, 5 of 6    0.012         1.085
pfal_buf gate                 ss               1000     loses data, 3 of 6    0.008         1.090
pfal_buf chain                tt               100      follows               1.200         0.000
pfal_buf chain                tt               200      follows               1.200         0.001
pfal_buf chain                tt               500      follows               1.201         0.003
pfal_buf chain                tt               625      follows               1.201         0.004
pfal_buf chain                tt               750      follows               1.196         0.014
pfal_buf chain                tt               875      follows               1.161         0.068
pfal_buf chain                tt               1000     loses data, 31 of 72  0.892         0.395
pfal_buf chain                ss               100      follows               1.080         0.001
pfal_buf chain                ss               200      follows               1.081         0.001
pfal_buf chain                ss               500      follows               1.003         0.139
pfal_buf chain                ss               625      loses data, 44 of 72  0.003         1.087
pfal_buf chain                ss               750      loses data, 46 of 72  0.004         1.088
pfal_buf chain                ss               875      loses data, 47 of 72  0.005         1.089
pfal_buf chain                ss               1000     loses data, 38 of 72  0.006         1.090
pfal_xor2 gate                tt               100      follows               1.201         0.000
pfal_xor2 gate                tt               200      follows               1.201         0.000
pfal_xor2 gate                tt               500      follows               1.086         0.098
pfal_xor2 gate                tt               625      loses data, 3 of 12   0.727         0.491
pfal_xor2 gate                tt               750      loses data, 7 of 12   0.331         0.893
pfal_xor2 gate                tt               875      loses data, 6 of 12   0.047         1.142
pfal_xor2 gate                tt               1000     loses data, 6 of 12   0.006         1.203
pfal_xor2 gate                ss               100      follows               1.081         0.000
pfal_xor2 gate                ss               200      follows               1.081         0.001
pfal_xor2 gate                ss               275      loses data, 1 of 12   0.868         0.226
pfal_xor2 gate                ss               350      loses data, 3 of 12   0.577         0.528
pfal_xor2 gate                ss               425      loses data, 6 of 12   0.003         1.083
pfal_xor2 gate                ss               500      loses data, 6 of 12   0.009         1.074
pfal_xor2 gate                ss               1000     loses data, 6 of 12   0.005         1.087
pfal_xor2 chain               tt               100      follows               1.200         0.000
pfal_xor2 chain               tt               200      follows               1.200         0.000
pfal_xor2 chain               tt               275      follows               1.201         0.000
pfal_xor2 chain               tt               350      follows               1.200         0.001
pfal_xor2 chain               tt               425      follows               1.130         0.051
pfal_xor2 chain               tt               500      loses data, 39 of 72  -0.001        1.204
pfal_xor2 chain               tt               1000     loses data, 36 of 72  0.000         1.205
pfal_xor2 chain               ss               100      follows               1.080         0.000
pfal_xor2 chain               ss               200      follows               1.074         0.009
pfal_xor2 chain               ss               275      loses data, 43 of 72  -0.001        1.083
pfal_xor2 chain               ss               350      loses data, 36 of 72  -0.001        1.083
pfal_xor2 chain               ss               425      loses data, 36 of 72  -0.001        1.084
pfal_xor2 chain               ss               500      loses data, 36 of 72  0.000         1.083
pfal_xor2 chain               ss               1000     loses data, 42 of 72  0.002         1.081
pfal_maj3 gate                tt               100      follows               1.200         0.000
pfal_maj3 gate                tt               200      follows               1.200         0.001
pfal_maj3 gate                tt               275      follows               1.200         0.001
pfal_maj3 gate                tt               350      follows               1.186         0.002
pfal_maj3 gate                tt               425      loses data, 4 of 24   0.992         0.115
pfal_maj3 gate                tt               500      loses data, 11 of 24  0.405         0.756
pfal_maj3 gate                tt               1000     loses data, 12 of 24  0.014         1.154
pfal_maj3 gate                ss               100      follows               1.080         0.001
pfal_maj3 gate                ss               200      follows               0.996         0.034
pfal_maj3 gate                ss               275      loses data, 11 of 24  0.070         0.945
pfal_maj3 gate                ss               350      loses data, 15 of 24  0.002         1.081
pfal_maj3 gate                ss               425      loses data, 16 of 24  0.006         1.063
pfal_maj3 gate                ss               500      loses data, 12 of 24  0.005         1.068
pfal_maj3 gate                ss               1000     loses data, 24 of 24  0.009         1.068
pfal_maj3 chain               tt               100      follows               1.202         0.001
pfal_maj3 chain               tt               200      follows               1.204         0.001
pfal_maj3 chain               tt               275      follows               1.205         0.002
pfal_maj3 chain               tt               350      follows               1.193         0.004
pfal_maj3 chain               tt               425      loses data, 30 of 72  0.734         0.446
pfal_maj3 chain               tt               500      loses data, 44 of 72  0.002         1.215
pfal_maj3 chain               tt               1000     loses data, 36 of 72  0.007         1.215
pfal_maj3 chain               ss               100      follows               1.082         0.001
pfal_maj3 chain               ss               200      follows               1.042         0.015
pfal_maj3 chain               ss               275      loses data, 44 of 72  0.002         1.091
pfal_maj3 chain               ss               350      loses data, 36 of 72  0.003         1.091
pfal_maj3 chain               ss               425      loses data, 36 of 72  0.004         1.092
pfal_maj3 chain               ss               500      loses data, 36 of 72  0.005         1.093
pfal_maj3 chain               ss               1000     loses data, 72 of 72  0.015         1.065
dcdb_xor2 gate                tt      0.1      100      loses data, 14 of 36  1.200         0.566
dcdb_xor2 gate                tt      0.1      200      loses data, 22 of 36  0.975         0.680
dcdb_xor2 gate                tt      0.1      500      loses data, 29 of 36  0.436         1.215
dcdb_xor2 gate                tt      0.1      1000     loses data, 29 of 36  0.316         1.209
dcdb_xor2 gate                tt      0.2      100      follows               1.201         0.631
dcdb_xor2 gate                tt      0.2      125      loses data, 3 of 36   1.189         0.647
dcdb_xor2 gate                tt      0.2      150      loses data, 3 of 36   1.130         0.665
dcdb_xor2 gate                tt      0.2      175      loses data, 5 of 36   1.047         0.683
dcdb_xor2 gate                tt      0.2      200      loses data, 14 of 36  0.972         0.695
dcdb_xor2 gate                tt      0.2      500      loses data, 29 of 36  0.436         1.215
dcdb_xor2 gate                tt      0.2      1000     loses data, 29 of 36  0.316         1.209
dcdb_xor2 gate                tt      0.25     100      follows               1.201         0.646
dcdb_xor2 gate                tt      0.25     125      follows               1.188         0.661
dcdb_xor2 gate                tt      0.25     150      follows               1.128         0.675
dcdb_xor2 gate                tt      0.25     175      follows               1.045         0.688
dcdb_xor2 gate                tt      0.25     200      loses data, 2 of 36   0.971         0.697
dcdb_xor2 gate                tt      0.25     500      loses data, 29 of 36  0.436         1.215
dcdb_xor2 gate                tt      0.25     1000     loses data, 29 of 36  0.316         1.209
dcdb_xor2 gate                tt      0.3      100      follows               1.201         0.650
dcdb_xor2 gate                tt      0.3      200      follows               0.970         0.698
dcdb_xor2 gate                tt      0.3      275      follows               0.816         0.718
dcdb_xor2 gate                tt      0.3      350      loses data, 29 of 36  0.543         1.195
dcdb_xor2 gate                tt      0.3      425      loses data, 29 of 36  0.491         1.211
dcdb_xor2 gate                tt      0.3      500      loses data, 29 of 36  0.436         1.215
dcdb_xor2 gate                tt      0.3      1000     loses data, 29 of 36  0.316         1.209
dcdb_xor2 gate                ss      0.1      100      loses data, 17 of 36  0.885         0.612
dcdb_xor2 gate                ss      0.1      200      loses data, 29 of 36  0.453         1.088
dcdb_xor2 gate                ss      0.1      500      loses data, 29 of 36  0.294         1.091
dcdb_xor2 gate                ss      0.1      1000     loses data, 30 of 36  0.324         1.029
dcdb_xor2 gate                ss      0.2      100      follows               0.881         0.624
dcdb_xor2 gate                ss      0.2      125      follows               0.786         0.632
dcdb_xor2 gate                ss      0.2      150      follows               0.721         0.633
dcdb_xor2 gate                ss      0.2      175      loses data, 23 of 36  0.481         1.083
dcdb_xor2 gate                ss      0.2      200      loses data, 29 of 36  0.452         1.089
dcdb_xor2 gate                ss      0.2      500      loses data, 29 of 36  0.294         1.091
dcdb_xor2 gate                ss      0.2      1000     loses data, 30 of 36  0.329         1.025
dcdb_xor2 gate                ss      0.25     100      follows               0.880         0.626
dcdb_xor2 gate                ss      0.25     125      follows               0.786         0.632
dcdb_xor2 gate                ss      0.25     150      follows               0.721         0.633
dcdb_xor2 gate                ss      0.25     175      loses data, 23 of 36  0.480         1.084
dcdb_xor2 gate                ss      0.25     200      loses data, 29 of 36  0.451         1.089
dcdb_xor2 gate                ss      0.25     500      loses data, 29 of 36  0.294         1.091
dcdb_xor2 gate                ss      0.25     1000     loses data, 30 of 36  0.330         1.025
dcdb_xor2 gate                ss      0.3      100      loses data, 3 of 36   0.880         0.627
dcdb_xor2 gate                ss      0.3      200      loses data, 3 of 36   0.452         1.089
dcdb_xor2 gate                ss      0.3      500      loses data, 3 of 36   0.294         1.091
dcdb_xor2 gate                ss      0.3      1000     loses data, 3 of 36   0.331         1.024
dcdb_xor2 chain               tt      0.1      100      loses data, 15 of 72  1.200         0.550
dcdb_xor2 chain               tt      0.1      200      loses data, 45 of 72  0.534         1.201
dcdb_xor2 chain               tt      0.1      500      loses data, 42 of 72  0.366         1.204
dcdb_xor2 chain               tt      0.1      1000     loses data, 53 of 72  0.291         1.182
dcdb_xor2 chain               tt      0.2      100      follows               1.200         0.592
dcdb_xor2 chain               tt      0.2      125      follows               1.181         0.613
dcdb_xor2 chain               tt      0.2      150      loses data, 3 of 72   1.066         0.644
dcdb_xor2 chain               tt      0.2      175      loses data, 19 of 72  0.844         0.734
dcdb_xor2 chain               tt      0.2      200      loses data, 34 of 72  0.534         1.202
dcdb_xor2 chain               tt      0.2      500      loses data, 42 of 72  0.370         1.204
dcdb_xor2 chain               tt      0.2      1000     loses data, 49 of 72  0.291         1.182
dcdb_xor2 chain               tt      0.25     100      follows               1.200         0.598
dcdb_xor2 chain               tt      0.25     125      follows               1.179         0.618
dcdb_xor2 chain               tt      0.25     150      follows               1.056         0.652
dcdb_xor2 chain               tt      0.25     175      loses data, 7 of 72   0.834         0.743
dcdb_xor2 chain               tt      0.25     200      loses data, 32 of 72  0.547         1.202
dcdb_xor2 chain               tt      0.25     500      loses data, 42 of 72  0.371         1.204
dcdb_xor2 chain               tt      0.25     1000     loses data, 49 of 72  0.291         1.182
dcdb_xor2 chain               tt      0.3      100      follows               1.200         0.599
dcdb_xor2 chain               tt      0.3      125      follows               1.178         0.620
dcdb_xor2 chain               tt      0.3      150      follows               1.052         0.656
dcdb_xor2 chain               tt      0.3      175      loses data, 2 of 72   0.831         0.745
dcdb_xor2 chain               tt      0.3      200      loses data, 25 of 72  0.550         1.202
dcdb_xor2 chain               tt      0.3      500      loses data, 42 of 72  0.372         1.204
dcdb_xor2 chain               tt      0.3      1000     loses data, 49 of 72  0.291         1.182
dcdb_xor2 chain               ss      0.1      100      loses data, 30 of 72  0.707         0.699
dcdb_xor2 chain               ss      0.1      200      loses data, 44 of 72  0.308         1.084
dcdb_xor2 chain               ss      0.1      500      loses data, 44 of 72  0.269         1.076
dcdb_xor2 chain               ss      0.1      1000     loses data, 46 of 72  0.326         0.982
dcdb_xor2 chain               ss      0.2      100      loses data, 16 of 72  0.703         0.706
dcdb_xor2 chain               ss      0.2      200      loses data, 41 of 72  0.312         1.084
dcdb_xor2 chain               ss      0.2      500      loses data, 43 of 72  0.269         1.076
dcdb_xor2 chain               ss      0.2      1000     loses data, 46 of 72  0.321         0.985
dcdb_xor2 chain               ss      0.25     100      loses data, 6 of 72   0.703         0.707
dcdb_xor2 chain               ss      0.25     200      loses data, 42 of 72  0.313         1.084
dcdb_xor2 chain               ss      0.25     500      loses data, 43 of 72  0.269         1.076
dcdb_xor2 chain               ss      0.25     1000     loses data, 46 of 72  0.320         0.986
dcdb_xor2 chain               ss      0.3      100      loses data, 6 of 72   0.703         0.707
dcdb_xor2 chain               ss      0.3      200      loses data, 6 of 72   0.314         1.084
dcdb_xor2 chain               ss      0.3      500      loses data, 6 of 72   0.269         1.076
dcdb_xor2 chain               ss      0.3      1000     loses data, 6 of 72   0.318         0.987
dcdb_xor2 gate into pfal_buf  ss      0.25     100      follows               0.880         0.631
dcdb_xor2 gate into pfal_buf  ss      0.25     125      follows               0.785         0.637
dcdb_xor2 gate into pfal_buf  ss      0.25     150      follows               0.719         0.639
dcdb_xor2 gate into pfal_buf  ss      0.25     175      loses data, 30 of 48  0.480         1.077
dcdb_xor2 gate into pfal_buf  ss      0.25     200      loses data, 35 of 48  0.454         1.086
dcdb_xor2 gate into pfal_buf  ss      0.25     500      loses data, 35 of 48  0.288         1.090
dcdb_xor2 gate into pfal_buf  ss      0.25     1000     loses data, 36 of 48  0.303         1.038
============================  ======  =======  =======  ====================  ============  =============

At half the time step, pfal_xor2 gate at ss: 200 MHz follows at the normal step and follows at half of it; 275 MHz loses data at the normal step and loses data, 1 of 12 at half of it. The highest working frequency stands.
