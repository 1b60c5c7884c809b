.. Written by herecov/sim/nwell.py; rerun ``python -m herecov.sim.nwell --write doc/nwell_table.rst`` instead of editing.

Drawn wells and their junctions in a row, from the kit's cards by hand:

=========  ================  ====================  =======================  ====================  =============================  ===========================  ============================
cell       NWell area (um2)  perimeter alone (um)  perimeter in a row (um)  junction at 0 V (fF)  junction over 0 to 1.2 V (fF)  energy of a 1.2 V rise (fJ)  extracted wiring on PCK (fF)
=========  ================  ====================  =======================  ====================  =============================  ===========================  ============================
pfal_tap   1.728             5.52                  1.92                     1.03                  0.85                           0.58                         0.10
pfal_fill  0.864             4.56                  0.96                     0.51                  0.42                           0.29                         0.05
pfal_buf   6.048             10.32                 6.72                     3.59                  2.96                           2.02                         1.34
pfal_xor2  12.960            18.00                 14.40                    7.70                  6.35                           4.33                         2.30
pfal_maj3  17.280            22.80                 19.20                    10.26                 8.46                           5.77                         3.25
dcdb_xor2  14.688            19.92                 16.32                    8.72                  7.19                           4.90                         2.49
=========  ================  ====================  =======================  ====================  =============================  ===========================  ============================

Hand figure / ngspice in a row, and their ratios:

=========  =============  ====================  ===========================  ============================  =============================  ======
cell       at 0 V (fF)    over 0 to 1.2 V (fF)  leakage at 1.2 V, 25 C (fA)  leakage at 1.2 V, 125 C (pA)  ngspice / hand                 result
=========  =============  ====================  ===========================  ============================  =============================  ======
pfal_tap   1.03 / 1.02    0.85 / 0.85           0.144 / 0.144                8.1 / 8.1                     0.997 / 0.999 / 1.000 / 1.000  pass
pfal_fill  0.51 / 0.51    0.42 / 0.42           0.127 / 0.127                4.2 / 4.2                     0.997 / 0.999 / 1.000 / 1.000  pass
pfal_buf   3.59 / 3.58    2.96 / 2.96           0.231 / 0.231                28.0 / 28.0                   0.997 / 0.999 / 1.000 / 1.000  pass
pfal_xor2  7.70 / 7.67    6.35 / 6.34           0.370 / 0.370                59.7 / 59.7                   0.997 / 0.999 / 1.000 / 1.000  pass
pfal_maj3  10.26 / 10.23  8.46 / 8.45           0.456 / 0.456                79.6 / 79.6                   0.997 / 0.999 / 1.000 / 1.000  pass
dcdb_xor2  8.72 / 8.70    7.19 / 7.18           0.404 / 0.404                67.7 / 67.7                   0.997 / 0.999 / 1.000 / 1.000  pass
=========  =============  ====================  ===========================  ============================  =============================  ======

ngspice at the ss temperature and swing, in a row:

=========  ==================  ============================
cell       at 0 V, 125 C (fF)  over 0 to 1.08 V, 125 C (fF)
=========  ==================  ============================
pfal_tap   1.17                0.87
pfal_fill  0.58                0.43
pfal_buf   4.09                3.03
pfal_xor2  8.76                6.50
pfal_maj3  11.68               8.67
dcdb_xor2  9.93                7.37
=========  ==================  ============================

The tap and the filler alone, as their benches in signoff/herecov.toml hold them, by hand:

=========  ==============  ====================  =============================  =============================
cell       perimeter (um)  junction at 0 V (fF)  junction over 0 to 1.2 V (fF)  leakage at 1.08 V, 125 C (pA)
=========  ==============  ====================  =============================  =============================
pfal_tap   5.52            2.72                  2.27                           21.0
pfal_fill  4.56            2.21                  1.85                           17.0
=========  ==============  ====================  =============================  =============================
