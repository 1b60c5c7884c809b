.. Written by block/rails.py from a run of make block; rerun make block-report instead of editing.

28 rails, 13 of them over their limit (13 at tt, 13 at ss). They carry 71.06 fF of wire, 2.54 fF a rail.

===========  ====================  =========  =====================  =====================  ==========
rail         driver                wire (fF)  tt total / limit (fF)  ss total / limit (fF)  share
===========  ====================  =========  =====================  =====================  ==========
chain_4_Y    chain_4 (pfal_buf)    6.12       11.30 / 5.01           11.11 / 4.97           226% at tt
chain_4_Y_b  chain_4 (pfal_buf)    6.55       11.07 / 4.99           10.90 / 4.95           222% at tt
chain_6_Y    chain_6 (pfal_buf)    3.71       8.48 / 5.01            8.23 / 4.97            169% at tt
chain_5_Y    chain_5 (pfal_buf)    2.93       7.99 / 5.01            7.81 / 4.97            159% at tt
chain_2_Y    chain_2 (pfal_buf)    2.60       7.68 / 5.01            7.45 / 4.97            153% at tt
chain_5_Y_b  chain_5 (pfal_buf)    3.19       7.59 / 4.99            7.41 / 4.95            152% at tt
chain_2_Y_b  chain_2 (pfal_buf)    2.34       7.37 / 4.99            7.17 / 4.95            148% at tt
chain_6_Y_b  chain_6 (pfal_buf)    2.58       7.28 / 4.99            7.08 / 4.95            146% at tt
chain_7_Y    chain_7 (pfal_buf)    2.05       7.23 / 5.01            7.04 / 4.97            144% at tt
chain_7_Y_b  chain_7 (pfal_buf)    2.29       6.81 / 4.99            6.64 / 4.95            136% at tt
DCDB2_b      restore_2 (pfal_buf)  3.86       5.76 / 4.99            5.68 / 4.95            115% at tt
DCDB2        restore_2 (pfal_buf)  3.78       5.71 / 5.01            5.60 / 4.97            114% at tt
chain_3_Y    chain_3 (pfal_buf)    2.28       5.11 / 5.01            4.98 / 4.97            102% at tt
dcdb_1_Y     dcdb_1 (dcdb_xor2)    5.19       8.02 / 8.17            7.89 / 8.02            98% at ss
dcdb_1_Y_b   dcdb_1 (dcdb_xor2)    4.27       7.01 / 7.53            6.89 / 7.40            93% at ss
chain_1_Y    chain_1 (pfal_buf)    1.76       4.59 / 5.01            4.46 / 4.97            92% at tt
chain_3_Y_b  chain_3 (pfal_buf)    1.71       4.45 / 4.99            4.33 / 4.95            89% at tt
chain_1_Y_b  chain_1 (pfal_buf)    1.64       4.38 / 4.99            4.26 / 4.95            88% at tt
===========  ====================  =========  =====================  =====================  ==========
