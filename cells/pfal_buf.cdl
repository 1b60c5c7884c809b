* pfal_buf: dual-rail PFAL buffer, Y = A and Y_b = A_b
.SUBCKT pfal_buf A A_b Y Y_b PCK VSS VDC
*.PININFO A:I A_b:I Y:O Y_b:O PCK:B VSS:B VDC:B
* latch
MP1 Y Y_b PCK PCK sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP2 Y_b Y PCK PCK sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN1 Y Y_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN2 Y_b Y VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* trees
MF Y A PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MFB Y_b A_b PCK VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
.ENDS
