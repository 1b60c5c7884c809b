.. Written by python -m herecov.sim.characterise --report from lib/*.lib; rerun it instead of editing.

pfal_buf at tt
~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 6.78, A 1.01, A_b 0.99. max_capacitance in fF: Y 5.01, Y_b 4.99. Loads from 2.01 fF to 5.04 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            58.6             115.4
PCK to Y rise, largest load          93.6             164.2
PCK to Y fall (clear), largest load  48.8             75.3
PCK to Y_b rise, largest load        95.6             167.2
PCK to Y_b fall, largest load        48.9             75.6
Y rise slew, largest load            266.3            1522.0
setup of A, data slew 150 ps         -8.9             -97.9
setup of A, data slew 1500 ps        17.3             109.2
hold of A, data slew 150 ps          16.4             214.6
hold of A, data slew 1500 ps         28.8             -96.5
===================================  ===============  ================

pfal_buf at ss
~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 6.81, A 0.97, A_b 0.95. max_capacitance in fF: Y 4.97, Y_b 4.95. Loads from 1.97 fF to 4.97 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            86.6             218.4
PCK to Y rise, largest load          135.9            335.3
PCK to Y fall (clear), largest load  68.7             137.5
PCK to Y_b rise, largest load        142.5            342.0
PCK to Y_b fall, largest load        68.8             138.0
Y rise slew, largest load            471.4            1560.1
setup of A, data slew 150 ps         -21.9            -184.4
setup of A, data slew 1500 ps        -89.3            86.3
hold of A, data slew 150 ps          32.8             280.9
hold of A, data slew 1500 ps         164.2            -55.9
===================================  ===============  ================

pfal_xor2 at tt
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 16.52, A 1.82, A_b 1.75, B 4.05, B_b 3.41. max_capacitance in fF: Y 5.82, Y_b 5.75. Loads from 5.05 fF to 17.19 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            90.3             167.8
PCK to Y rise, largest load          148.4            313.7
PCK to Y fall (clear), largest load  96.4             203.9
PCK to Y_b rise, largest load        154.0            322.0
PCK to Y_b fall, largest load        97.1             206.6
Y rise slew, largest load            389.7            1595.7
setup of A, data slew 150 ps         -27.3            -148.4
setup of A, data slew 1500 ps        5.8              5.1
hold of A, data slew 150 ps          34.9             266.5
hold of A, data slew 1500 ps         40.3             20.3
setup of B, data slew 150 ps         -28.0            -187.3
setup of B, data slew 1500 ps        25.9             -15.2
hold of B, data slew 150 ps          33.5             403.3
hold of B, data slew 1500 ps         13.0             30.5
===================================  ===============  ================

pfal_xor2 at ss
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 16.55, A 1.73, A_b 1.67, B 3.91, B_b 3.27. max_capacitance in fF: Y 5.73, Y_b 5.67. Loads from 4.91 fF to 16.62 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            118.9            296.6
PCK to Y rise, largest load          233.4            516.8
PCK to Y fall (clear), largest load  124.1            333.4
PCK to Y_b rise, largest load        250.4            533.0
PCK to Y_b fall, largest load        125.0            337.6
Y rise slew, largest load            624.9            1746.0
setup of A, data slew 150 ps         -38.3            -198.8
setup of A, data slew 1500 ps        -5.8             -15.2
hold of A, data slew 150 ps          50.6             265.0
hold of A, data slew 1500 ps         69.1             55.9
setup of B, data slew 150 ps         -41.0            -272.2
setup of B, data slew 1500 ps        23.0             -50.8
hold of B, data slew 150 ps          50.6             419.2
hold of B, data slew 1500 ps         31.7             68.6
===================================  ===============  ================

pfal_maj3 at tt
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 25.17, A 4.07, A_b 4.04, B 3.76, B_b 3.71, C 1.93, C_b 1.90. max_capacitance in fF: Y 8.07, Y_b 8.04. Loads from 5.07 fF to 17.28 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            115.0            190.7
PCK to Y rise, largest load          247.8            347.8
PCK to Y fall (clear), largest load  104.5            261.1
PCK to Y_b rise, largest load        258.9            351.4
PCK to Y_b fall, largest load        104.7            261.3
Y rise slew, largest load            648.8            1685.2
setup of A, data slew 150 ps         -51.3            -213.2
setup of A, data slew 1500 ps        33.1             -101.6
hold of A, data slew 150 ps          73.1             391.8
hold of A, data slew 1500 ps         126.8            167.6
setup of B, data slew 150 ps         -46.5            -231.9
setup of B, data slew 1500 ps        158.4            -73.6
hold of B, data slew 150 ps          95.7             455.2
hold of B, data slew 1500 ps         265.0            193.0
setup of C, data slew 150 ps         -46.5            -257.8
setup of C, data slew 1500 ps        103.7            -55.9
hold of C, data slew 150 ps          75.9             400.4
hold of C, data slew 1500 ps         158.4            134.6
===================================  ===============  ================

pfal_maj3 at ss
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 25.19, A 3.88, A_b 3.88, B 3.55, B_b 3.55, C 1.82, C_b 1.82. max_capacitance in fF: Y 7.88, Y_b 7.88. Loads from 4.88 fF to 16.52 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            186.8            379.7
PCK to Y rise, largest load          222.5            656.5
PCK to Y fall (clear), largest load  131.4            401.2
PCK to Y_b rise, largest load        224.0            664.3
PCK to Y_b fall, largest load        131.6            401.5
Y rise slew, largest load            575.2            1927.4
setup of A, data slew 150 ps         -67.7            -291.0
setup of A, data slew 1500 ps        17.3             -149.8
hold of A, data slew 150 ps          108.0            430.7
hold of A, data slew 1500 ps         151.2            231.1
setup of B, data slew 150 ps         -60.8            -311.1
setup of B, data slew 1500 ps        151.2            -109.2
hold of B, data slew 150 ps          162.0            567.5
hold of B, data slew 1500 ps         410.5            299.6
setup of C, data slew 150 ps         -60.8            -348.6
setup of C, data slew 1500 ps        103.7            -88.9
hold of C, data slew 150 ps          135.4            495.5
hold of C, data slew 1500 ps         292.4            223.4
===================================  ===============  ================

dcdb_xor2 at tt
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 16.41, A 1.82, A_b 1.75, B 4.17, B_b 3.53. max_capacitance in fF: Y 8.17, Y_b 7.53. Loads from 5.17 fF to 17.67 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            91.9             171.5
PCK to Y rise, largest load          153.3            352.4
PCK to Y fall (clear), largest load  123.4            378.4
PCK to Y_b rise, largest load        162.6            368.3
PCK to Y_b fall, largest load        125.4            397.3
Y rise slew, largest load            589.1            1839.6
setup of A, data slew 150 ps         -14.0            112.4
setup of A, data slew 1500 ps        49.0             66.0
hold of A, data slew 150 ps          99.8             812.4
hold of A, data slew 1500 ps         109.5            218.4
setup of B, data slew 150 ps         -14.0            -44.7
setup of B, data slew 1500 ps        53.3             35.5
hold of B, data slew 150 ps          99.8             895.9
hold of B, data slew 1500 ps         54.7             213.3
===================================  ===============  ================

dcdb_xor2 at ss
~~~~~~~~~~~~~~~

Pin capacitances in fF: PCK 16.51, A 1.73, A_b 1.67, B 4.02, B_b 3.40. max_capacitance in fF: Y 8.02, Y_b 7.40. Loads from 5.02 fF to 17.09 fF.

===================================  ===============  ================
figure (ps)                          PCK slew 150 ps  PCK slew 1500 ps
===================================  ===============  ================
PCK to Y rise, one fanout            120.6            310.4
PCK to Y rise, largest load          175.1            555.3
PCK to Y fall (clear), largest load  137.6            520.1
PCK to Y_b rise, largest load        179.2            582.9
PCK to Y_b fall, largest load        139.8            543.0
Y rise slew, largest load            414.5            1952.9
setup of A, data slew 150 ps         -19.8            123.9
setup of A, data slew 1500 ps        43.2             60.9
hold of A, data slew 150 ps          142.9            812.4
hold of A, data slew 1500 ps         174.3            309.8
setup of B, data slew 150 ps         -21.9            -86.4
setup of B, data slew 1500 ps        47.5             20.3
hold of B, data slew 150 ps          152.4            901.7
hold of B, data slew 1500 ps         112.4            304.7
===================================  ===============  ================
