* pfal_xor2, extracted by Magic
.subckt pfal_xor2 A A_b B B_b Y Y_b PCK VSS VDC
X0 Y_b Y VSS VSS sg13_lv_nmos ad=0.2625p pd=1.675u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X1 n1 A PCK VSS sg13_lv_nmos ad=0.1995p pd=1.43u as=0.4725p ps=3u w=1.05u l=0.13u pre_layout=0
X2 Y_b B n1 VSS sg13_lv_nmos ad=0.504p pd=3.06u as=0.1995p ps=1.43u w=1.05u l=0.13u pre_layout=0
X3 Y B_b n1 VSS sg13_lv_nmos ad=0.20475p pd=1.565u as=0.357p ps=2.78u w=1.05u l=0.13u pre_layout=0
X4 n2 B Y VSS sg13_lv_nmos ad=0.1995p pd=1.43u as=0.504p ps=3.06u w=1.05u l=0.13u pre_layout=0
X5 PCK Y_b Y PCK sg13_lv_pmos ad=95f pd=0.88u as=0.2375p ps=1.95u w=0.5u l=0.13u pre_layout=0
X6 PCK A_b n2 VSS sg13_lv_nmos ad=0.4725p pd=3u as=0.1995p ps=1.43u w=1.05u l=0.13u pre_layout=0
X7 Y_b Y PCK PCK sg13_lv_pmos ad=0.2375p pd=1.95u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X8 n2 B_b Y_b VSS sg13_lv_nmos ad=0.4725p pd=3u as=0.2625p ps=1.675u w=1.05u l=0.13u pre_layout=0
X9 VSS Y_b Y VSS sg13_lv_nmos ad=57f pd=0.68u as=0.20475p ps=1.565u w=0.3u l=0.13u pre_layout=0
Cw0 A B 1.2266e-16
Cw1 A PCK 6.811e-17
Cw2 A PCK 1.3405e-16
Cw3 A VDC 4.36e-18
Cw4 A VSS 8.07e-18
Cw5 A VSS 1.154e-16
Cw6 A n1 1.71e-17
Cw7 A_b B 6.61e-17
Cw8 A_b PCK 7.787e-17
Cw9 A_b PCK 1.3773e-16
Cw10 A_b VDC 4.37e-18
Cw11 A_b VSS 8.05e-18
Cw12 A_b VSS 1.1472e-16
Cw13 A_b Y_b 2.39e-18
Cw14 A_b n2 1.71e-17
Cw15 B B_b 1.142e-17
Cw16 B PCK 1.0625e-16
Cw17 B PCK 4.6476e-16
Cw18 B VDC 8.77e-18
Cw19 B VSS 1.121e-17
Cw20 B VSS 3.4517e-16
Cw21 B Y 5.764e-17
Cw22 B Y_b 5.414e-17
Cw23 B n1 7.625e-17
Cw24 B n2 3.158e-17
Cw25 B_b PCK 4.34e-18
Cw26 B_b PCK 4.4e-18
Cw27 B_b VDC 8.51e-18
Cw28 B_b VSS 5.836e-17
Cw29 B_b VSS 3.2461e-16
Cw30 B_b Y 5.838e-17
Cw31 B_b Y_b 1.362e-16
Cw32 B_b n1 7.62e-18
Cw33 B_b n2 1.0796e-16
Cw34 PCK VDC 3.08e-17
Cw35 PCK VDC 3.258e-17
Cw36 PCK VSS 1.085e-17
Cw37 PCK VSS 5.931e-17
Cw38 PCK VSS 5.4309e-16
Cw39 PCK Y 7.411e-17
Cw40 PCK Y 1.3226e-16
Cw41 PCK Y_b 4.425e-17
Cw42 PCK Y_b 1.1728e-16
Cw43 PCK n1 3.96e-17
Cw44 PCK n1 1.8935e-16
Cw45 PCK n2 4.244e-17
Cw46 PCK n2 1.9538e-16
Cw47 VDC VSS 1.0029e-16
Cw48 VDC VSS 3.6913e-16
Cw49 VDC Y 3.295e-17
Cw50 VDC Y_b 3.622e-17
Cw51 VDC n1 2.416e-17
Cw52 VDC n2 2.578e-17
Cw53 VSS Y 7.524e-17
Cw54 VSS Y 2.2779e-16
Cw55 VSS Y_b 9.736e-17
Cw56 VSS Y_b 2.36e-16
Cw57 VSS n1 3.801e-17
Cw58 VSS n1 5.293e-17
Cw59 VSS n2 3.739e-17
Cw60 VSS n2 5.51e-17
Cw61 Y Y_b 4.4354e-16
Cw62 Y n1 2.1017e-16
Cw63 Y n2 3.5838e-16
Cw64 Y_b n1 3.5806e-16
Cw65 Y_b n2 1.0395e-16
.ends pfal_xor2
