* pfal_buf at tt in four-phase order: a cycle of A = 0 whose inputs go null before PCK falls,
* then A = 1. Y_b keeps a residue through the wait, and Y rises against it. PCK slew 150 ps,
* 5.14 fF on Y and Y_b.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include pfal_buf.spice
Xdut a a_b y y_b pck vss vdc pfal_buf
Vvss vss 0 0
Vvdc vdc 0 0.25
Vpck pck 0 pwl(0 0 1n 0 1.25n 1.2 3n 1.2 3.25n 0 5n 0 5.25n 1.2 7n 1.2)
Va a 0 pwl(0 0 4n 0 4.05n 1.2)
Va_b a_b 0 pwl(0 1.2 2n 1.2 2.05n 0)
Cy y 0 5.14f
Cy_b y_b 0 5.14f

* A largest step of 1.013 ps keeps ngspice's steps off the stop time, which it aborts on when
* they fall a rounding error short of it.
.control
set num_threads=1
stop after 20000
tran 1p 7n 0 1.013p
meas tran residue find v(y_b) at=4.9n
meas tran delay trig v(pck) val=0.6 rise=2 targ v(y) val=0.6 rise=1
.endc
.end
