.. Written by block/rails.py from a run of make block; rerun make block-report instead of editing.

78 rails, 0 of them over their limit (0 at tt, 0 at ss). They carry 79.95 fF of wire, 1.02 fF a rail.

==============  =====================  =========  =====================  =====================  =========
rail            driver                 wire (fF)  tt total / limit (fF)  ss total / limit (fF)  share
==============  =====================  =========  =====================  =====================  =========
MAJ_b           maj_1 (pfal_maj3)      5.95       5.95 / 6.29            5.95 / 6.22            96% at ss
DCDB1           restore_1 (pfal_buf)   4.49       4.49 / 5.04            4.49 / 5.00            90% at ss
DCDB1_b         restore_1 (pfal_buf)   4.36       4.36 / 5.02            4.36 / 4.98            88% at ss
MAJ             maj_1 (pfal_maj3)      5.32       5.32 / 6.26            5.32 / 6.18            86% at ss
dcdb_3_a_1_Y_b  dcdb_3_a_1 (pfal_buf)  2.02       3.68 / 5.02            3.60 / 4.98            73% at tt
==============  =====================  =========  =====================  =====================  =========
