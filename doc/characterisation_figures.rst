.. Written by python -m herecov.sim.characterise --report from lib/*.lib; rerun it instead of editing.

pfal_buf at tt
~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 7.37, A 1.04, A_b 1.02. max_capacitance in fF: Y 5.04, Y_b 5.02. Loads from 2.04 fF to 5.14 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            53.6             123.7
PCK to Y rise, largest load          91.6             174.9
PCK to Y fall (clear), largest load  37.5             55.2
PCK to Y_b rise, largest load        93.6             177.8
PCK to Y_b fall, largest load        37.6             55.4
Y rise slew, largest load            272.4            1508.7
setup of A, data slew 150 ps         2.7              -86.4
setup of A, data slew 1500 ps        31.7             172.7
hold of A, data slew 150 ps          8.9              187.3
hold of A, data slew 1500 ps         63.4             -157.4
===================================  ===============  ================

pfal_buf at ss
~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 7.41, A 1.00, A_b 0.98. max_capacitance in fF: Y 5.00, Y_b 4.98. Loads from 2.00 fF to 5.00 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            77.6             213.6
PCK to Y rise, largest load          90.0             335.5
PCK to Y fall (clear), largest load  53.7             96.3
PCK to Y_b rise, largest load        91.0             341.4
PCK to Y_b fall, largest load        53.8             96.6
Y rise slew, largest load            221.2            1540.7
setup of A, data slew 150 ps         -8.5             -149.8
setup of A, data slew 1500 ps        -89.3            162.5
hold of A, data slew 150 ps          26.7             231.9
hold of A, data slew 1500 ps         218.9            -132.0
===================================  ===============  ================

pfal_xor2 at tt
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 10.96, A 1.04, A_b 1.02, B 2.30, B_b 1.56. max_capacitance in fF: Y 5.04, Y_b 5.02. Loads from 3.30 fF to 10.19 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            110.6            286.1
PCK to Y rise, largest load          124.1            452.3
PCK to Y fall (clear), largest load  93.0             172.3
PCK to Y_b rise, largest load        123.9            443.6
PCK to Y_b fall, largest load        92.4             169.2
Y rise slew, largest load            226.1            1514.5
setup of A, data slew 150 ps         -6.5             -87.9
setup of A, data slew 1500 ps        7.2              142.2
hold of A, data slew 150 ps          12.3             109.5
hold of A, data slew 1500 ps         60.5             -116.8
setup of B, data slew 150 ps         0.7              -155.6
setup of B, data slew 1500 ps        73.5             172.7
hold of B, data slew 150 ps          4.4              175.7
hold of B, data slew 1500 ps         0.0              -162.5
===================================  ===============  ================

pfal_xor2 at ss
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 11.06, A 1.00, A_b 0.99, B 2.25, B_b 1.52. max_capacitance in fF: Y 5.00, Y_b 4.99. Loads from 3.25 fF to 10.00 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            153.2            489.9
PCK to Y rise, largest load          176.3            733.1
PCK to Y fall (clear), largest load  123.8            291.0
PCK to Y_b rise, largest load        175.8            718.2
PCK to Y_b fall, largest load        123.1            286.4
Y rise slew, largest load            313.6            1723.5
setup of A, data slew 150 ps         -17.1            -37.5
setup of A, data slew 1500 ps        -34.6            142.2
hold of A, data slew 150 ps          26.0             86.4
hold of A, data slew 1500 ps         135.4            -106.6
setup of B, data slew 150 ps         -7.5             -149.8
setup of B, data slew 1500 ps        113.8            182.8
hold of B, data slew 150 ps          16.4             177.2
hold of B, data slew 1500 ps         23.0             -162.5
===================================  ===============  ================

pfal_maj3 at tt
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 14.42, A 2.26, A_b 2.29, B 1.74, B_b 1.73, C 0.80, C_b 0.80. max_capacitance in fF: Y 6.26, Y_b 6.29. Loads from 3.29 fF to 10.16 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            151.5            320.3
PCK to Y rise, largest load          150.2            511.7
PCK to Y fall (clear), largest load  109.3            247.8
PCK to Y_b rise, largest load        151.4            515.7
PCK to Y_b fall, largest load        110.0            249.7
Y rise slew, largest load            300.2            1582.4
setup of A, data slew 150 ps         -17.8            -141.2
setup of A, data slew 1500 ps        72.0             81.3
hold of A, data slew 150 ps          37.6             206.0
hold of A, data slew 1500 ps         170.0            -5.1
setup of B, data slew 150 ps         -14.4            -135.4
setup of B, data slew 1500 ps        170.0            93.9
hold of B, data slew 150 ps          49.9             233.3
hold of B, data slew 1500 ps         292.4            -30.5
setup of C, data slew 150 ps         -11.6            -148.4
setup of C, data slew 1500 ps        96.5             147.3
hold of C, data slew 150 ps          33.2             178.6
hold of C, data slew 1500 ps         210.3            -91.4
===================================  ===============  ================

pfal_maj3 at ss
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 14.54, A 2.18, A_b 2.22, B 1.68, B_b 1.67, C 0.78, C_b 0.78. max_capacitance in fF: Y 6.18, Y_b 6.22. Loads from 3.22 fF to 9.87 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            157.2            605.1
PCK to Y rise, largest load          240.5            906.1
PCK to Y fall (clear), largest load  144.6            400.0
PCK to Y_b rise, largest load        243.4            917.4
PCK to Y_b fall, largest load        145.7            403.2
Y rise slew, largest load            466.7            1894.6
setup of A, data slew 150 ps         -31.4            -128.2
setup of A, data slew 1500 ps        49.0             60.9
hold of A, data slew 150 ps          58.8             218.9
hold of A, data slew 1500 ps         256.4            35.5
setup of B, data slew 150 ps         -27.3            -109.5
setup of B, data slew 1500 ps        201.7            81.3
hold of B, data slew 150 ps          86.8             280.9
hold of B, data slew 1500 ps         458.1            20.3
setup of C, data slew 150 ps         -24.6            -121.0
setup of C, data slew 1500 ps        116.7            147.3
hold of C, data slew 150 ps          65.6             204.5
hold of C, data slew 1500 ps         388.9            -55.9
===================================  ===============  ================

dcdb_xor2 at tt
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 16.32, A 1.70, A_b 1.66, B 4.18, B_b 3.53. max_capacitance in fF: Y 8.18, Y_b 7.53. Loads from 5.18 fF to 17.72 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            94.1             179.3
PCK to Y rise, largest load          156.1            359.9
PCK to Y fall (clear), largest load  125.0            385.1
PCK to Y_b rise, largest load        156.0            357.8
PCK to Y_b fall, largest load        124.6            385.2
Y rise slew, largest load            613.5            1844.2
setup of A, data slew 150 ps         -18.5            73.5
setup of A, data slew 1500 ps        34.6             45.7
hold of A, data slew 150 ps          99.1             816.7
hold of A, data slew 1500 ps         103.7            218.4
setup of B, data slew 150 ps         -17.1            -89.3
setup of B, data slew 1500 ps        36.0             20.3
hold of B, data slew 150 ps          100.5            908.9
hold of B, data slew 1500 ps         43.2             213.3
===================================  ===============  ================

dcdb_xor2 at ss
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 16.41, A 1.61, A_b 1.58, B 4.02, B_b 3.40. max_capacitance in fF: Y 8.02, Y_b 7.40. Loads from 5.02 fF to 17.10 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            123.2            322.9
PCK to Y rise, largest load          251.5            564.2
PCK to Y fall (clear), largest load  149.5            528.3
PCK to Y_b rise, largest load        251.4            561.1
PCK to Y_b fall, largest load        147.4            527.6
Y rise slew, largest load            1123.2           1958.4
setup of A, data slew 150 ps         -26.0            77.8
setup of A, data slew 1500 ps        23.0             35.5
hold of A, data slew 150 ps          140.8            808.1
hold of A, data slew 1500 ps         167.1            309.8
setup of B, data slew 150 ps         -26.0            -135.4
setup of B, data slew 1500 ps        25.9             0.0
hold of B, data slew 150 ps          151.8            910.4
hold of B, data slew 1500 ps         92.2             309.8
===================================  ===============  ================
