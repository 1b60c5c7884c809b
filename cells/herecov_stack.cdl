* herecov_stack: verification slice of two R0 rows, the lower on PCK1 and the upper on PCK2
.SUBCKT herecov_stack A0 A0_b A1 A1_b B1 B1_b A2 A2_b B2 B2_b A3 A3_b B3 B3_b A4 A4_b A5 A5_b B5 B5_b
+ A6 A6_b Y0 Y0_b Y1 Y1_b Y2 Y2_b Y3 Y3_b Y4 Y4_b Y5 Y5_b Y6 Y6_b PCK1 PCK2 VSS VDC
*.PININFO A0:I A0_b:I A1:I A1_b:I B1:I B1_b:I A2:I A2_b:I B2:I B2_b:I A3:I A3_b:I B3:I B3_b:I
*.PININFO A4:I A4_b:I A5:I A5_b:I B5:I B5_b:I A6:I A6_b:I
*.PININFO Y0:O Y0_b:O Y1:O Y1_b:O Y2:O Y2_b:O Y3:O Y3_b:O Y4:O Y4_b:O Y5:O Y5_b:O Y6:O Y6_b:O
*.PININFO PCK1:B PCK2:B VSS:B VDC:B
* lower row
XT0 PCK1 VSS VDC pfal_tap
XG0 A0 A0_b Y0 Y0_b PCK1 VSS VDC pfal_buf
XT1 PCK1 VSS VDC pfal_tap
XG1 A1 A1_b B1 B1_b Y1 Y1_b PCK1 VSS VDC pfal_xor2
XG2 A2 A2_b B2 B2_b Y2 Y2_b PCK1 VSS VDC dcdb_xor2
XT2 PCK1 VSS VDC pfal_tap
* upper row
XT3 PCK2 VSS VDC pfal_tap
XG3 A3 A3_b B3 B3_b Y3 Y3_b PCK2 VSS VDC dcdb_xor2
XG4 A4 A4_b Y4 Y4_b PCK2 VSS VDC pfal_buf
XT4 PCK2 VSS VDC pfal_tap
XG5 A5 A5_b B5 B5_b Y5 Y5_b PCK2 VSS VDC pfal_xor2
XG6 A6 A6_b Y6 Y6_b PCK2 VSS VDC pfal_buf
.ENDS
