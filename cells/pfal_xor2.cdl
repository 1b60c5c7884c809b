* pfal_xor2: dual-rail PFAL exclusive OR, Y = A ^ B and Y_b = !(A ^ B)
.SUBCKT pfal_xor2 A A_b B B_b Y Y_b PCK VSS VDC
*.PININFO A:I A_b:I B:I B_b:I Y:O Y_b:O PCK:B VSS:B VDC:B
* latch
MP1 Y Y_b PCK PCK sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP2 Y_b Y PCK PCK sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN1 Y Y_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN2 Y_b Y VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* first tree level, shared by both trees
MA n1 A PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MAB n2 A_b PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* true tree to Y
MF1 Y B_b n1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MF2 Y B n2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* complement tree to Y_b
MFB1 Y_b B n1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MFB2 Y_b B_b n2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
