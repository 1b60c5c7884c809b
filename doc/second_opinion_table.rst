.. Written by herecov/sim/second_opinion.py; rerun ``python -m herecov.sim.second_opinion compare pfal_buf pfal_xor2 pfal_maj3 dcdb_xor2`` instead of editing.

pfal_buf:

===  ==========  ================  =====  =============  =====================
net  Magic (fF)  klayout-pex (fF)  ratio  sidewall (fF)  ratio, sidewall twice
===  ==========  ================  =====  =============  =====================
A    0.395       0.292             0.74   0.119          1.04
A_b  0.395       0.293             0.74   0.119          1.04
Y    1.088       0.769             0.71   0.377          1.05
Y_b  1.084       0.771             0.71   0.374          1.06
PCK  1.344       1.037             0.77   0.305          1.00
VSS  1.455       1.369             0.94   0.048          0.97
VDC  0.340       0.326             0.96   0.000          0.96
===  ==========  ================  =====  =============  =====================

Largest difference on Y, -0.318 fF from Magic's figure.

pfal_xor2:

===  ==========  ================  =====  =============  =====================
net  Magic (fF)  klayout-pex (fF)  ratio  sidewall (fF)  ratio, sidewall twice
===  ==========  ================  =====  =============  =====================
A    0.395       0.292             0.74   0.123          1.05
A_b  0.396       0.292             0.74   0.123          1.05
B    1.503       1.367             0.91   0.161          1.02
B_b  0.765       0.627             0.82   0.150          1.02
Y    1.690       1.190             0.70   0.559          1.03
Y_b  1.729       1.206             0.70   0.566          1.02
PCK  2.303       2.014             0.87   0.307          1.01
VSS  3.286       3.099             0.94   0.131          0.98
VDC  0.717       0.684             0.95   0.000          0.95
n1   1.127       0.716             0.64   0.454          1.04
n2   1.069       0.674             0.63   0.422          1.03
===  ==========  ================  =====  =============  =====================

Largest difference on Y_b, -0.523 fF from Magic's figure.

pfal_maj3:

===  ==========  ================  =====  =============  =====================
net  Magic (fF)  klayout-pex (fF)  ratio  sidewall (fF)  ratio, sidewall twice
===  ==========  ================  =====  =============  =====================
A    0.974       0.836             0.86   0.179          1.04
A_b  1.010       0.862             0.85   0.193          1.04
B    0.706       0.589             0.83   0.154          1.05
B_b  0.699       0.596             0.85   0.136          1.05
C    0.414       0.297             0.72   0.137          1.05
C_b  0.414       0.298             0.72   0.137          1.05
Y    1.893       1.281             0.68   0.682          1.04
Y_b  1.942       1.309             0.67   0.704          1.04
PCK  3.251       2.661             0.82   0.627          1.01
VSS  4.135       3.876             0.94   0.124          0.97
VDC  0.939       0.889             0.95   0.000          0.95
n1   1.110       0.672             0.61   0.481          1.04
n2   0.012       0.014             1.10   0.000          1.10
n3   1.245       0.746             0.60   0.548          1.04
n4   0.012       0.013             1.08   0.000          1.08
===  ==========  ================  =====  =============  =====================

Largest difference on Y_b, -0.633 fF from Magic's figure.

dcdb_xor2:

====  ==========  ================  =====  =============  =====================
net   Magic (fF)  klayout-pex (fF)  ratio  sidewall (fF)  ratio, sidewall twice
====  ==========  ================  =====  =============  =====================
A     0.344       0.246             0.71   0.119          1.06
A_b   0.345       0.248             0.72   0.123          1.07
B     1.489       1.376             0.92   0.157          1.03
B_b   0.843       0.702             0.83   0.165          1.03
Y     1.934       1.340             0.69   0.653          1.03
Y_b   2.086       1.410             0.68   0.731          1.03
PCK   2.495       2.190             0.88   0.310          1.00
VSS   3.499       3.128             0.89   0.170          0.94
VDC   0.996       0.876             0.88   0.078          0.96
foot  0.739       0.513             0.69   0.268          1.06
n1    1.139       0.736             0.65   0.461          1.05
n2    1.082       0.691             0.64   0.437          1.04
====  ==========  ================  =====  =============  =====================

Largest difference on Y_b, -0.676 fF from Magic's figure.
