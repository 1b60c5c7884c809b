* herecov_stack: verification slice of two R0 rows, the lower on PCK1 and the upper on PCK2
.SUBCKT herecov_stack A0 A0_b A1 A1_b B1 B1_b A2 A2_b B2 B2_b A3 A3_b B3 B3_b C3 C3_b
+ A4 A4_b B4 B4_b A5 A5_b A6 A6_b B6 B6_b A7 A7_b A8 A8_b B8 B8_b C8 C8_b
+ Y0 Y0_b Y1 Y1_b Y2 Y2_b Y3 Y3_b Y4 Y4_b Y5 Y5_b Y6 Y6_b Y7 Y7_b Y8 Y8_b PCK1 PCK2 VSS VDC
*.PININFO A0:I A0_b:I A1:I A1_b:I B1:I B1_b:I A2:I A2_b:I B2:I B2_b:I A3:I A3_b:I B3:I B3_b:I C3:I C3_b:I
*.PININFO A4:I A4_b:I B4:I B4_b:I A5:I A5_b:I A6:I A6_b:I B6:I B6_b:I A7:I A7_b:I
*.PININFO A8:I A8_b:I B8:I B8_b:I C8:I C8_b:I
*.PININFO Y0:O Y0_b:O Y1:O Y1_b:O Y2:O Y2_b:O Y3:O Y3_b:O Y4:O Y4_b:O Y5:O Y5_b:O Y6:O Y6_b:O
*.PININFO Y7:O Y7_b:O Y8:O Y8_b:O PCK1:B PCK2:B VSS:B VDC:B
* lower row
XT0 PCK1 VSS VDC pfal_tap
XG0 A0 A0_b Y0 Y0_b PCK1 VSS VDC pfal_buf
XT1 PCK1 VSS VDC pfal_tap
XG1 A1 A1_b B1 B1_b Y1 Y1_b PCK1 VSS VDC pfal_xor2
XF0 PCK1 VSS VDC pfal_fill
XG2 A2 A2_b B2 B2_b Y2 Y2_b PCK1 VSS VDC dcdb_xor2
XT2 PCK1 VSS VDC pfal_tap
XG3 A3 A3_b B3 B3_b C3 C3_b Y3 Y3_b PCK1 VSS VDC pfal_maj3
XF1 PCK1 VSS VDC pfal_fill
* upper row
XT3 PCK2 VSS VDC pfal_tap
XG4 A4 A4_b B4 B4_b Y4 Y4_b PCK2 VSS VDC dcdb_xor2
XF2 PCK2 VSS VDC pfal_fill
XG5 A5 A5_b Y5 Y5_b PCK2 VSS VDC pfal_buf
XT4 PCK2 VSS VDC pfal_tap
XG6 A6 A6_b B6 B6_b Y6 Y6_b PCK2 VSS VDC pfal_xor2
XG7 A7 A7_b Y7 Y7_b PCK2 VSS VDC pfal_buf
XG8 A8 A8_b B8 B8_b C8 C8_b Y8 Y8_b PCK2 VSS VDC pfal_maj3
XT5 PCK2 VSS VDC pfal_tap
.ENDS
