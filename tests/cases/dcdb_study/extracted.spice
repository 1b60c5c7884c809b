* dcdb_xor2, extracted by Magic
.subckt dcdb_xor2 A A_b B B_b Y Y_b PCK VSS VDC
X0 VDC foot foot VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X1 n2 B_b Y_b VSS sg13_lv_nmos ad=0.4725p pd=3u as=0.2625p ps=1.675u w=1.05u l=0.13u pre_layout=0
X2 foot foot VDC VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X3 Y_b Y foot VSS sg13_lv_nmos ad=0.2625p pd=1.675u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X4 n1 A PCK VSS sg13_lv_nmos ad=0.1995p pd=1.43u as=0.4725p ps=3u w=1.05u l=0.13u pre_layout=0
X5 Y_b B n1 VSS sg13_lv_nmos ad=0.504p pd=3.06u as=0.1995p ps=1.43u w=1.05u l=0.13u pre_layout=0
X6 Y B_b n1 VSS sg13_lv_nmos ad=0.20475p pd=1.565u as=0.357p ps=2.78u w=1.05u l=0.13u pre_layout=0
X7 PCK Y_b Y PCK sg13_lv_pmos ad=0.35p pd=1.9u as=0.2375p ps=1.95u w=0.5u l=0.13u pre_layout=0
X8 n2 B Y VSS sg13_lv_nmos ad=0.1995p pd=1.43u as=0.504p ps=3.06u w=1.05u l=0.13u pre_layout=0
X9 PCK A_b n2 VSS sg13_lv_nmos ad=0.4725p pd=3u as=0.1995p ps=1.43u w=1.05u l=0.13u pre_layout=0
X10 foot Y_b Y VSS sg13_lv_nmos ad=57f pd=0.68u as=0.20475p ps=1.565u w=0.3u l=0.13u pre_layout=0
X11 Y_b Y PCK PCK sg13_lv_pmos ad=0.2375p pd=1.95u as=0.35p ps=1.9u w=0.5u l=0.13u pre_layout=0
Cw0 A B 1.2266e-16
Cw1 A PCK 6.811e-17
Cw2 A PCK 1.3405e-16
Cw3 A VDC 4.39e-18
Cw4 A VSS 7.97e-18
Cw5 A VSS 1.154e-16
Cw6 A n1 1.71e-17
Cw7 A_b B 6.61e-17
Cw8 A_b PCK 8.486e-17
Cw9 A_b PCK 1.3729e-16
Cw10 A_b VDC 4.49e-18
Cw11 A_b VSS 7.97e-18
Cw12 A_b VSS 1.081e-16
Cw13 A_b Y_b 2.39e-18
Cw14 A_b n2 1.71e-17
Cw15 B B_b 1.273e-17
Cw16 B PCK 1.1863e-16
Cw17 B PCK 5.2018e-16
Cw18 B VDC 9.03e-18
Cw19 B VSS 1.091e-17
Cw20 B VSS 3.8784e-16
Cw21 B Y 5.83e-17
Cw22 B Y_b 5.459e-17
Cw23 B foot 3.37e-18
Cw24 B n1 7.625e-17
Cw25 B n2 3.158e-17
Cw26 B_b PCK 4.43e-18
Cw27 B_b PCK 5.59e-18
Cw28 B_b VDC 1.096e-17
Cw29 B_b VSS 6.872e-17
Cw30 B_b VSS 4.1142e-16
Cw31 B_b Y 5.857e-17
Cw32 B_b Y_b 1.3647e-16
Cw33 B_b foot 2.371e-17
Cw34 B_b n1 7.62e-18
Cw35 B_b n2 1.0796e-16
Cw36 PCK VDC 3.519e-17
Cw37 PCK VDC 4.12e-17
Cw38 PCK VSS 1.319e-17
Cw39 PCK VSS 6.264e-17
Cw40 PCK VSS 5.9208e-16
Cw41 PCK Y 9.85e-17
Cw42 PCK Y 1.5769e-16
Cw43 PCK Y_b 3.555e-17
Cw44 PCK Y_b 1.2941e-16
Cw45 PCK foot 6.46e-18
Cw46 PCK n1 3.96e-17
Cw47 PCK n1 1.8935e-16
Cw48 PCK n2 4.244e-17
Cw49 PCK n2 1.9538e-16
Cw50 VDC VSS 1.823e-16
Cw51 VDC VSS 4.6021e-16
Cw52 VDC Y 3.528e-17
Cw53 VDC Y_b 3.962e-17
Cw54 VDC foot 1.1987e-16
Cw55 VDC n1 2.424e-17
Cw56 VDC n2 2.587e-17
Cw57 VSS Y 5.378e-17
Cw58 VSS Y 2.5249e-16
Cw59 VSS Y_b 6.941e-17
Cw60 VSS Y_b 2.6386e-16
Cw61 VSS foot 6.462e-17
Cw62 VSS foot 1.515e-16
Cw63 VSS n1 3.801e-17
Cw64 VSS n1 5.259e-17
Cw65 VSS n2 3.739e-17
Cw66 VSS n2 5.475e-17
Cw67 Y Y_b 5.479e-16
Cw68 Y foot 1.0205e-16
Cw69 Y n1 2.1017e-16
Cw70 Y n2 3.5838e-16
Cw71 Y_b foot 2.6751e-16
Cw72 Y_b n1 3.5806e-16
Cw73 Y_b n2 1.0395e-16
.ends dcdb_xor2
