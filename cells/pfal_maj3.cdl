* pfal_maj3: dual-rail PFAL majority (carry), Y = AB + BC + CA and Y_b = !(AB + BC + CA)
.SUBCKT pfal_maj3 A A_b B B_b C C_b Y Y_b PCK VSS VDC
*.PININFO A:I A_b:I B:I B_b:I C:I C_b:I Y:O Y_b:O PCK:B VSS:B VDC:B
* latch
MP1 Y Y_b PCK PCK sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2 Y_b Y PCK PCK sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN1 Y Y_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN2 Y_b Y VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* true tree to Y, C (A + B) + A B
MF1 n1 A PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MF2 n1 B PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MF3 Y C n1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MF4 n2 A PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MF5 Y B n2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* complement tree to Y_b, C_b (A_b + B_b) + A_b B_b
MFB1 n3 A_b PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MFB2 n3 B_b PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MFB3 Y_b C_b n3 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MFB4 n4 A_b PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MFB5 Y_b B_b n4 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
