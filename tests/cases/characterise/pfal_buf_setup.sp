* pfal_buf at tt: A rises from 0 to 1 around the rise of PCK, both with a slew of 150 ps and
* 2.04 fF on Y and Y_b. Each run puts A's middle a setup time before PCK's middle at 1.125 ns.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include pfal_buf.spice
Xdut a a_b y y_b pck vss vdc pfal_buf
Vvss vss 0 0
Vvdc vdc 0 0.25
Vpck pck 0 pwl(0 0 1n 0 1.25n 1.2)
Va a 0 pwl(0 0 1 0)
Va_b a_b 0 pwl(0 1.2 1 1.2)
Cy y 0 2.04f
Cy_b y_b 0 2.04f

* A largest step of 1.013 ps keeps ngspice's steps off the stop time, which it aborts on when
* they fall a rounding error short of it.
.control
set num_threads=1
stop after 20000
foreach setup 8p 6p 4p 3p 2p 1.5p 1p 0.5p 0p -0.5p -1p -1.5p -2p -3p -4p -6p -8p -10p
  let first = 1.125n - $setup - 125p
  let last = first + 250p
  alter @va[pwl] = [ 0 0 $&first 0 $&last 1.2 1 1.2 ]
  alter @va_b[pwl] = [ 0 1.2 $&first 1.2 $&last 0 1 0 ]
  tran 1p 3n 0 1.013p
  meas tran low max v(y_b) from=1n to=3n
  meas tran high find v(y) at=2.9n
  echo run $setup $&low $&high
  destroy all
end
.endc
.end
