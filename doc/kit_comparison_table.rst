.. Written by herecov/sim/kit_comparison.py (make energy-table); rerun it instead of editing.

======  ==================  ==============  ==========
corner  sg13g2_xor2_1 (fJ)  pfal_xor2 (fJ)  PFAL / kit
======  ==================  ==============  ==========
tt      6.160               1.988           0.32
ss      4.951               1.959           0.40
======  ==================  ==============  ==========
