* pfal_buf at tt: PCK to Y rise at a PCK slew of 150 ps, 5.14 fF on Y and none on Y_b
.lib cornerMOSlv.lib mos_tt
.temp 25
.include pfal_buf.spice
Xdut a a_b y y_b pck vss vdc pfal_buf
Vvss vss 0 0
Vvdc vdc 0 0.25
Va a 0 1.2
Va_b a_b 0 0

* 0 to 1.2 V in 250 ps, so 150 ps from 20% to 80%
Vpck pck 0 pwl(0 0 0.5n 0 0.75n 1.2)
Cy y 0 5.14f

* A largest step of 1.013 ps keeps ngspice's steps off the stop time, which it aborts on when
* they fall a rounding error short of it.
.control
set num_threads=1
stop after 20000
tran 1p 2n 0 1.013p
meas tran delay trig v(pck) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
.endc
.end
