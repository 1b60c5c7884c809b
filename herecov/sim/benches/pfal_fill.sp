* pfal_fill: rail isolation and load on PCK
Xfill pck vss vdc pfal_fill
Vpck pck 0 pwl(0 0 1n 0 2n {vdd} 20n {vdd})
Vvss vss 0 0
Vvdc vdc 0 {vdc}

.control
set num_threads=1
* End a run that goes astray by its step count, not by wall time.
stop after 400000
tran 1p 20n
meas tran ramp_current avg i(Vpck) from=1.2n to=1.8n
meas tran ramp_start find v(pck) at=1.2n
meas tran ramp_end find v(pck) at=1.8n
meas tran pck_current avg i(Vpck) from=15n to=20n
meas tran vdc_current avg i(Vvdc) from=15n to=20n

* ngspice source currents flow into the + node, so a charging PCK reads negative.
let pck_load_fF = -ramp_current / ((ramp_end - ramp_start) / 0.6n) * 1e15
let pck_leakage_pA = abs(pck_current) * 1e12
let vdc_leakage_pA = abs(vdc_current) * 1e12
print pck_load_fF pck_leakage_pA vdc_leakage_pA
.endc
.end
