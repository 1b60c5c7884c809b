.. Written by block/rails.py from a run of make block; rerun make block-report instead of editing.

78 rails, 0 of them over their limit (0 at tt, 0 at ss). They carry 73.30 fF of wire, 0.94 fF a rail.

==============  =====================  =========  =====================  =====================  =========
rail            driver                 wire (fF)  tt total / limit (fF)  ss total / limit (fF)  share
==============  =====================  =========  =====================  =====================  =========
maj_1_c_5_Y     maj_1_c_5 (pfal_buf)   2.33       4.26 / 5.01            4.15 / 4.97            85% at tt
xor_2_Y         xor_2 (pfal_xor2)      1.16       4.92 / 5.82            4.71 / 5.73            84% at tt
maj_0_Y_b       maj_0 (pfal_maj3)      2.53       6.57 / 8.04            6.41 / 7.88            82% at tt
xor_2_Y_b       xor_2 (pfal_xor2)      0.90       4.61 / 5.75            4.45 / 5.67            80% at tt
dcdb_3_a_1_Y_b  dcdb_3_a_1 (pfal_buf)  1.87       3.62 / 4.99            3.54 / 4.95            73% at tt
==============  =====================  =========  =====================  =====================  =========
