.. Written by herecov/sim/swing.py; rerun it instead of editing.

dcdb_xor2 output swing
======================

We drove dcdb_xor2's extracted netlist from ``signoff extract`` in four-phase operation at 100 MHz with VDC at 0.25 V. Its PCK and its input pairs are ideal trapezoids, each input on the phase before the cell's, and every input vector comes once right after two cycles of the opposite output. The run has this one order of the data and no load on Y and Y_b. We judge the second half of each hold quarter after 2 settling cycles. The highest 0 is the highest level of the rail that should be low, and the lowest 1 the lowest level of the rail that should be high. ngspice also measures both rails' extremes in every judged window, and the run fails unless they agree with ours within 2 mV.

The run was ``python -m herecov.sim.swing dcdb_xor2``, with its folders in ``build/swing``.

======  ========  =============  ============  =====
corner  PCK (V)   highest 0 (V)  lowest 1 (V)  holds
======  ========  =============  ============  =====
tt      1.200     0.647          1.159         7
ss      1.080     0.617          0.765         7
======  ========  =============  ============  =====
