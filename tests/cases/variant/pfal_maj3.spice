* pfal_maj3, extracted by Magic
.subckt pfal_maj3 A A_b B B_b C C_b Y Y_b PCK VSS VDC
X0 n1__a_383_120t0 C__label7xt0 Y__label9xt2 VSS sg13_lv_nmos ad=0.2185p pd=1.53u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X1 Y_b__label10xt0 C_b__label8xt0 n3__a_1113_120t0 VSS sg13_lv_nmos ad=0.2185p pd=1.53u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X2 PCK__label2xt0 A__label3xt0 n1__a_383_120t0 VSS sg13_lv_nmos ad=0.3795p pd=1.81u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X3 n4 B_b__label6xt0 Y_b__label10xt0 VSS sg13_lv_nmos ad=0.2185p pd=1.53u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X4 PCK__label2xt3 A_b__label4xt0 n4 VSS sg13_lv_nmos ad=0.5175p pd=3.2u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X5 n1 B__label5xt0 PCK__label2xt0 VSS sg13_lv_nmos ad=0.391p pd=2.98u as=0.3795p ps=1.81u w=1.15u l=0.13u pre_layout=0
X6 PCK__label2xt4 Y_b__label10xt3 Y__label9xt0 PCK sg13_lv_pmos ad=57f pd=0.68u as=0.1425p ps=1.55u w=0.3u l=0.13u pre_layout=0
X7 Y_b__label10xt1 Y__label9xt3 PCK__label2xt4 PCK sg13_lv_pmos ad=0.1425p pd=1.55u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X8 PCK__label2xt2 B_b__label6xt0 n3 VSS sg13_lv_nmos ad=0.3795p pd=1.81u as=0.391p ps=2.98u w=1.15u l=0.13u pre_layout=0
X9 n2 A__label3xt0 PCK__label2xt1 VSS sg13_lv_nmos ad=0.2185p pd=1.53u as=0.5175p ps=3.2u w=1.15u l=0.13u pre_layout=0
X10 VSS__label1xt0 Y_b__label10xt3 Y__label9xt1 VSS sg13_lv_nmos ad=57f pd=0.68u as=0.1425p ps=1.55u w=0.3u l=0.13u pre_layout=0
X11 Y__label9xt2 B__label5xt0 n2 VSS sg13_lv_nmos ad=0.2185p pd=1.53u as=0.2185p ps=1.53u w=1.15u l=0.13u pre_layout=0
X12 Y_b__label10xt2 Y__label9xt3 VSS__label1xt0 VSS sg13_lv_nmos ad=0.1425p pd=1.55u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X13 n3__a_1113_120t0 A_b__label4xt0 PCK__label2xt2 VSS sg13_lv_nmos ad=0.2185p pd=1.53u as=0.3795p ps=1.81u w=1.15u l=0.13u pre_layout=0
Rw0 VSS VSS__label1xt0 17.2907
Rw1 C_b C_b__label8xt0 15.0005
Rw2 A_b A_b__label4xt0 15.0005
Rw3 B_b B_b__label6xt0 15.0005
Rw4 Y__label9xn1 Y__label9xt1 17.9974
Rw5 Y__label9xn0 Y__label9xt0 17.0555
Rw6 Y__label9xn0 Y__label9xt2 8.15151
Rw7 Y__label9xn0 Y__label9xn1 0.138
Rw8 Y Y__label9xt3 15.213
Rw9 Y Y__label9xn1 0.238
Rw10 Y_b__label10xn1 Y_b__label10xt2 17.7086
Rw11 Y_b__label10xn0 Y_b__label10xt1 17.0555
Rw12 Y_b__label10xn0 Y_b__label10xt0 8.15151
Rw13 Y_b__label10xn0 Y_b__label10xn1 0.42675
Rw14 Y_b Y_b__label10xt3 15.213
Rw15 Y_b Y_b__label10xn1 0.238
Rw16 PCK__label2xn0 PCK__label2xt2 36.1096
Rw17 PCK__label2xn0 PCK__label2xt3 8.46546
Rw18 PCK__label2xn1 PCK__label2xt0 36.1096
Rw19 PCK__label2xn1 PCK__label2xt1 8.46546
Rw20 PCK PCK__label2xt4 17.6949
Rw21 PCK PCK__label2xn0 0.827792
Rw22 PCK PCK__label2xn1 0.827792
Rw23 C C__label7xt0 15.0005
Rw24 B B__label5xt0 15.0005
Rw25 A A__label3xt0 15.0005
Rw26 n3 n3__a_1113_120t0 13.5375
Rw27 n1 n1__a_383_120t0 13.5391
Cw0 A__label3xt0 B__label5xt0 1.3997e-16
Cw1 A__label3xt0 C__label7xt0 6.878e-17
Cw2 A__label3xt0 PCK__label2xn0 6.29725e-17
Cw3 A__label3xt0 PCK__label2xn0 8.76825e-17
Cw4 A__label3xt0 PCK__label2xn1 6.29725e-17
Cw5 A__label3xt0 PCK__label2xn1 8.76825e-17
Cw6 A__label3xt0 PCK__label2xt1 6.29725e-17
Cw7 A__label3xt0 PCK__label2xt1 8.76825e-17
Cw8 A__label3xt0 PCK__label2xt2 6.29725e-17
Cw9 A__label3xt0 PCK__label2xt2 8.76825e-17
Cw10 A__label3xt0 VDC 8.74e-18
Cw11 A__label3xt0 VSS 2.4958e-16
Cw12 A__label3xt0 Y__label9xn0 3.59e-18
Cw13 A__label3xt0 Y__label9xn1 3.59e-18
Cw14 A__label3xt0 Y__label9xt2 3.59e-18
Cw15 A__label3xt0 Y__label9xt3 3.59e-18
Cw16 A__label3xt0 n1__a_383_120t0 2.151e-17
Cw17 A__label3xt0 n2 6.08e-18
Cw18 A_b__label4xt0 B_b__label6xt0 1.3997e-16
Cw19 A_b__label4xt0 C_b__label8xt0 6.878e-17
Cw20 A_b__label4xt0 PCK__label2xn0 6.29725e-17
Cw21 A_b__label4xt0 PCK__label2xn0 8.76825e-17
Cw22 A_b__label4xt0 PCK__label2xn1 6.29725e-17
Cw23 A_b__label4xt0 PCK__label2xn1 8.76825e-17
Cw24 A_b__label4xt0 PCK__label2xt1 6.29725e-17
Cw25 A_b__label4xt0 PCK__label2xt1 8.76825e-17
Cw26 A_b__label4xt0 PCK__label2xt2 6.29725e-17
Cw27 A_b__label4xt0 PCK__label2xt2 8.76825e-17
Cw28 A_b__label4xt0 VDC 8.74e-18
Cw29 A_b__label4xt0 VSS 2.4958e-16
Cw30 A_b__label4xt0 Y_b__label10xn0 3.59e-18
Cw31 A_b__label4xt0 Y_b__label10xn1 3.59e-18
Cw32 A_b__label4xt0 Y_b__label10xt0 3.59e-18
Cw33 A_b__label4xt0 Y_b__label10xt3 3.59e-18
Cw34 A_b__label4xt0 n3__a_1113_120t0 2.151e-17
Cw35 A_b__label4xt0 n4 6.08e-18
Cw36 B__label5xt0 B_b__label6xt0 1.45e-18
Cw37 B__label5xt0 C__label7xt0 1.2835e-16
Cw38 B__label5xt0 PCK__label2xn0 2.57675e-17
Cw39 B__label5xt0 PCK__label2xn1 2.57675e-17
Cw40 B__label5xt0 PCK__label2xt1 2.57675e-17
Cw41 B__label5xt0 PCK__label2xt2 2.57675e-17
Cw42 B__label5xt0 VDC 8.51e-18
Cw43 B__label5xt0 VSS 3.5503e-16
Cw44 B__label5xt0 Y__label9xn0 4.79e-18
Cw45 B__label5xt0 Y__label9xn1 4.79e-18
Cw46 B__label5xt0 Y__label9xt2 4.79e-18
Cw47 B__label5xt0 Y__label9xt3 4.79e-18
Cw48 B__label5xt0 Y_b__label10xn0 1.0975e-18
Cw49 B__label5xt0 Y_b__label10xn1 1.0975e-18
Cw50 B__label5xt0 Y_b__label10xt0 1.0975e-18
Cw51 B__label5xt0 Y_b__label10xt3 1.0975e-18
Cw52 B__label5xt0 n1__a_383_120t0 1.298e-17
Cw53 B__label5xt0 n2 5.91e-18
Cw54 B_b__label6xt0 C_b__label8xt0 1.2835e-16
Cw55 B_b__label6xt0 PCK__label2xn0 2.57675e-17
Cw56 B_b__label6xt0 PCK__label2xn1 2.57675e-17
Cw57 B_b__label6xt0 PCK__label2xt1 2.57675e-17
Cw58 B_b__label6xt0 PCK__label2xt2 2.57675e-17
Cw59 B_b__label6xt0 VDC 8.51e-18
Cw60 B_b__label6xt0 VSS 5.22e-17
Cw61 B_b__label6xt0 VSS 3.0303e-16
Cw62 B_b__label6xt0 Y__label9xn0 1.05e-18
Cw63 B_b__label6xt0 Y__label9xn1 1.05e-18
Cw64 B_b__label6xt0 Y__label9xt2 1.05e-18
Cw65 B_b__label6xt0 Y__label9xt3 1.05e-18
Cw66 B_b__label6xt0 Y_b__label10xn0 4.8625e-18
Cw67 B_b__label6xt0 Y_b__label10xn1 4.8625e-18
Cw68 B_b__label6xt0 Y_b__label10xt0 4.8625e-18
Cw69 B_b__label6xt0 Y_b__label10xt3 4.8625e-18
Cw70 B_b__label6xt0 n3__a_1113_120t0 1.298e-17
Cw71 B_b__label6xt0 n4 5.91e-18
Cw72 C__label7xt0 PCK__label2xn0 2.28e-17
Cw73 C__label7xt0 PCK__label2xn1 2.28e-17
Cw74 C__label7xt0 PCK__label2xt1 2.28e-17
Cw75 C__label7xt0 PCK__label2xt2 2.28e-17
Cw76 C__label7xt0 VDC 4.07e-18
Cw77 C__label7xt0 VSS 5.907e-17
Cw78 C__label7xt0 Y__label9xn0 1.8325e-17
Cw79 C__label7xt0 Y__label9xn1 1.8325e-17
Cw80 C__label7xt0 Y__label9xt2 1.8325e-17
Cw81 C__label7xt0 Y__label9xt3 1.8325e-17
Cw82 C__label7xt0 n1__a_383_120t0 1.302e-17
Cw83 C_b__label8xt0 PCK__label2xn0 2.28e-17
Cw84 C_b__label8xt0 PCK__label2xn1 2.28e-17
Cw85 C_b__label8xt0 PCK__label2xt1 2.28e-17
Cw86 C_b__label8xt0 PCK__label2xt2 2.28e-17
Cw87 C_b__label8xt0 VDC 4.07e-18
Cw88 C_b__label8xt0 VSS 5.907e-17
Cw89 C_b__label8xt0 Y_b__label10xn0 1.8325e-17
Cw90 C_b__label8xt0 Y_b__label10xn1 1.8325e-17
Cw91 C_b__label8xt0 Y_b__label10xt0 1.8325e-17
Cw92 C_b__label8xt0 Y_b__label10xt3 1.8325e-17
Cw93 C_b__label8xt0 n3__a_1113_120t0 1.302e-17
Cw94 PCK__label2xn0 VDC 1.05025e-17
Cw95 PCK__label2xn0 VDC 1.5785e-17
Cw96 PCK__label2xn0 VSS 2.18465e-16
Cw97 PCK__label2xn0 Y__label9xn0 8.019e-17
Cw98 PCK__label2xn0 Y_b__label10xn0 2.803e-17
Cw99 PCK__label2xn0 Y_b__label10xn0 4.07875e-17
Cw100 PCK__label2xn0 n1__a_383_120t0 1.2725e-18
Cw101 PCK__label2xn0 n1__a_383_120t0 6.601e-17
Cw102 PCK__label2xn0 n2 5.175e-19
Cw103 PCK__label2xn0 n2 1.955e-17
Cw104 PCK__label2xn0 n3__a_1113_120t0 1.2725e-18
Cw105 PCK__label2xn0 n3__a_1113_120t0 6.601e-17
Cw106 PCK__label2xn0 n4 2.00675e-17
Cw107 PCK__label2xn1 VDC 1.05025e-17
Cw108 PCK__label2xn1 VDC 1.5785e-17
Cw109 PCK__label2xn1 VSS 2.18465e-16
Cw110 PCK__label2xn1 Y__label9xn1 8.019e-17
Cw111 PCK__label2xn1 Y_b__label10xn1 2.803e-17
Cw112 PCK__label2xn1 Y_b__label10xn1 4.07875e-17
Cw113 PCK__label2xn1 n1__a_383_120t0 1.2725e-18
Cw114 PCK__label2xn1 n1__a_383_120t0 6.601e-17
Cw115 PCK__label2xn1 n2 5.175e-19
Cw116 PCK__label2xn1 n2 1.955e-17
Cw117 PCK__label2xn1 n3__a_1113_120t0 1.2725e-18
Cw118 PCK__label2xn1 n3__a_1113_120t0 6.601e-17
Cw119 PCK__label2xn1 n4 2.00675e-17
Cw120 PCK__label2xt1 VDC 1.05025e-17
Cw121 PCK__label2xt1 VDC 1.5785e-17
Cw122 PCK__label2xt1 VSS 2.18465e-16
Cw123 PCK__label2xt1 Y__label9xt2 8.019e-17
Cw124 PCK__label2xt1 Y_b__label10xt0 2.803e-17
Cw125 PCK__label2xt1 Y_b__label10xt0 4.07875e-17
Cw126 PCK__label2xt1 n1__a_383_120t0 1.2725e-18
Cw127 PCK__label2xt1 n1__a_383_120t0 6.601e-17
Cw128 PCK__label2xt1 n2 5.175e-19
Cw129 PCK__label2xt1 n2 1.955e-17
Cw130 PCK__label2xt1 n3__a_1113_120t0 1.2725e-18
Cw131 PCK__label2xt1 n3__a_1113_120t0 6.601e-17
Cw132 PCK__label2xt1 n4 2.00675e-17
Cw133 PCK__label2xt2 VDC 1.05025e-17
Cw134 PCK__label2xt2 VDC 1.5785e-17
Cw135 PCK__label2xt2 VSS 2.18465e-16
Cw136 PCK__label2xt2 Y__label9xt3 8.019e-17
Cw137 PCK__label2xt2 Y_b__label10xt3 2.803e-17
Cw138 PCK__label2xt2 Y_b__label10xt3 4.07875e-17
Cw139 PCK__label2xt2 n1__a_383_120t0 1.2725e-18
Cw140 PCK__label2xt2 n1__a_383_120t0 6.601e-17
Cw141 PCK__label2xt2 n2 5.175e-19
Cw142 PCK__label2xt2 n2 1.955e-17
Cw143 PCK__label2xt2 n3__a_1113_120t0 1.2725e-18
Cw144 PCK__label2xt2 n3__a_1113_120t0 6.601e-17
Cw145 PCK__label2xt2 n4 2.00675e-17
Cw146 VDC VSS 6.2765e-16
Cw147 VDC Y__label9xn0 7.9625e-18
Cw148 VDC Y__label9xn1 7.9625e-18
Cw149 VDC Y__label9xt2 7.9625e-18
Cw150 VDC Y__label9xt3 7.9625e-18
Cw151 VDC Y_b__label10xn0 8.4775e-18
Cw152 VDC Y_b__label10xn1 8.4775e-18
Cw153 VDC Y_b__label10xt0 8.4775e-18
Cw154 VDC Y_b__label10xt3 8.4775e-18
Cw155 VDC n1__a_383_120t0 2.242e-17
Cw156 VDC n2 9.16e-18
Cw157 VDC n3__a_1113_120t0 2.242e-17
Cw158 VDC n4 9.16e-18
Cw159 VSS Y__label9xn0 6.7055e-17
Cw160 VSS Y__label9xn1 6.7055e-17
Cw161 VSS Y__label9xt2 6.7055e-17
Cw162 VSS Y__label9xt3 6.7055e-17
Cw163 VSS Y_b__label10xn0 7.50825e-17
Cw164 VSS Y_b__label10xn1 7.50825e-17
Cw165 VSS Y_b__label10xt0 7.50825e-17
Cw166 VSS Y_b__label10xt3 7.50825e-17
Cw167 VSS n1__a_383_120t0 9.07e-17
Cw168 VSS n2 2.158e-17
Cw169 VSS n3__a_1113_120t0 9.07e-17
Cw170 VSS n4 2.158e-17
Cw171 Y__label9xn0 Y_b__label10xn0 1.04208e-16
Cw172 Y__label9xn0 n1__a_383_120t0 1.66833e-16
Cw173 Y__label9xn0 n2 2.43275e-17
Cw174 Y__label9xn0 n3__a_1113_120t0 6.5e-19
Cw175 Y__label9xn1 Y_b__label10xn1 1.04208e-16
Cw176 Y__label9xn1 n1__a_383_120t0 1.66833e-16
Cw177 Y__label9xn1 n2 2.43275e-17
Cw178 Y__label9xn1 n3__a_1113_120t0 6.5e-19
Cw179 Y__label9xt2 Y_b__label10xt0 1.04208e-16
Cw180 Y__label9xt2 n1__a_383_120t0 1.66833e-16
Cw181 Y__label9xt2 n2 2.43275e-17
Cw182 Y__label9xt2 n3__a_1113_120t0 6.5e-19
Cw183 Y__label9xt3 Y_b__label10xt3 1.04208e-16
Cw184 Y__label9xt3 n1__a_383_120t0 1.66833e-16
Cw185 Y__label9xt3 n2 2.43275e-17
Cw186 Y__label9xt3 n3__a_1113_120t0 6.5e-19
Cw187 Y_b__label10xn0 n1__a_383_120t0 6.375e-19
Cw188 Y_b__label10xn0 n3__a_1113_120t0 1.66833e-16
Cw189 Y_b__label10xn0 n4 2.43275e-17
Cw190 Y_b__label10xn1 n1__a_383_120t0 6.375e-19
Cw191 Y_b__label10xn1 n3__a_1113_120t0 1.66833e-16
Cw192 Y_b__label10xn1 n4 2.43275e-17
Cw193 Y_b__label10xt0 n1__a_383_120t0 6.375e-19
Cw194 Y_b__label10xt0 n3__a_1113_120t0 1.66833e-16
Cw195 Y_b__label10xt0 n4 2.43275e-17
Cw196 Y_b__label10xt3 n1__a_383_120t0 6.375e-19
Cw197 Y_b__label10xt3 n3__a_1113_120t0 1.66833e-16
Cw198 Y_b__label10xt3 n4 2.43275e-17
.ends pfal_maj3
