* herecov_stack: each row runs from its own power clock
Xstack a0 a0_b a1 a1_b b1 b1_b a2 a2_b b2 b2_b a3 a3_b b3 b3_b c3 c3_b
+ a4 a4_b b4 b4_b a5 a5_b a6 a6_b b6 b6_b a7 a7_b a8 a8_b b8 b8_b c8 c8_b
+ y0 y0_b y1 y1_b y2 y2_b y3 y3_b y4 y4_b y5 y5_b y6 y6_b y7 y7_b y8 y8_b pck1 pck2 vss vdc herecov_stack
Vpck1 pck1 0 pwl(0 0 2n 0 4n {vdd} 30n {vdd})
Vpck2 pck2 0 pwl(0 0 12n 0 14n {vdd} 30n {vdd})
Vvss vss 0 0
Vvdc vdc 0 {vdc}

* lower row: buffer of 1, exclusive OR of 1 and 0, DCDB exclusive OR of 1 and 1, majority of 1 0 1
Va0 a0 0 {vdd}
Va0b a0_b 0 0
Va1 a1 0 {vdd}
Va1b a1_b 0 0
Vb1 b1 0 0
Vb1b b1_b 0 {vdd}
Va2 a2 0 {vdd}
Va2b a2_b 0 0
Vb2 b2 0 {vdd}
Vb2b b2_b 0 0
Va3 a3 0 {vdd}
Va3b a3_b 0 0
Vb3 b3 0 0
Vb3b b3_b 0 {vdd}
Vc3 c3 0 {vdd}
Vc3b c3_b 0 0

* upper row: DCDB exclusive OR of 0 and 1, buffer of 0, exclusive OR of 1 and 1, buffer of 1,
* majority of 0 1 0
Va4 a4 0 0
Va4b a4_b 0 {vdd}
Vb4 b4 0 {vdd}
Vb4b b4_b 0 0
Va5 a5 0 0
Va5b a5_b 0 {vdd}
Va6 a6 0 {vdd}
Va6b a6_b 0 0
Vb6 b6 0 {vdd}
Vb6b b6_b 0 0
Va7 a7 0 {vdd}
Va7b a7_b 0 0
Va8 a8 0 0
Va8b a8_b 0 {vdd}
Vb8 b8 0 {vdd}
Vb8b b8_b 0 0
Vc8 c8 0 0
Vc8b c8_b 0 {vdd}

.control
set num_threads=1
* End a run that goes astray by its step count, not by wall time.
stop after 100000
tran 10p 24n

* PCK1 high and PCK2 still low at 10 ns, both high at 22 ns
meas tran pck1_early find v(pck1) at=10n
meas tran pck1_late find v(pck1) at=22n
meas tran pck2_late find v(pck2) at=22n

* Rails that should be high and low. The DCDB low rails go apart, as their swing is reduced.
let lower_ones = vector(4)
meas tran rail find v(y0) at=10n
let lower_ones[0] = rail
meas tran rail find v(y1) at=10n
let lower_ones[1] = rail
meas tran rail find v(y2_b) at=10n
let lower_ones[2] = rail
meas tran rail find v(y3) at=10n
let lower_ones[3] = rail
let lower_zeros = vector(3)
meas tran rail find v(y0_b) at=10n
let lower_zeros[0] = rail
meas tran rail find v(y1_b) at=10n
let lower_zeros[1] = rail
meas tran rail find v(y3_b) at=10n
let lower_zeros[2] = rail
let lower_dcdb_zeros = vector(1)
meas tran rail find v(y2) at=10n
let lower_dcdb_zeros[0] = rail
let lower_kept_ones = vector(4)
meas tran rail find v(y0) at=22n
let lower_kept_ones[0] = rail
meas tran rail find v(y1) at=22n
let lower_kept_ones[1] = rail
meas tran rail find v(y2_b) at=22n
let lower_kept_ones[2] = rail
meas tran rail find v(y3) at=22n
let lower_kept_ones[3] = rail
let upper_idle_rails = vector(10)
meas tran rail find v(y4) at=10n
let upper_idle_rails[0] = rail
meas tran rail find v(y4_b) at=10n
let upper_idle_rails[1] = rail
meas tran rail find v(y5) at=10n
let upper_idle_rails[2] = rail
meas tran rail find v(y5_b) at=10n
let upper_idle_rails[3] = rail
meas tran rail find v(y6) at=10n
let upper_idle_rails[4] = rail
meas tran rail find v(y6_b) at=10n
let upper_idle_rails[5] = rail
meas tran rail find v(y7) at=10n
let upper_idle_rails[6] = rail
meas tran rail find v(y7_b) at=10n
let upper_idle_rails[7] = rail
meas tran rail find v(y8) at=10n
let upper_idle_rails[8] = rail
meas tran rail find v(y8_b) at=10n
let upper_idle_rails[9] = rail
let upper_ones = vector(5)
meas tran rail find v(y4) at=22n
let upper_ones[0] = rail
meas tran rail find v(y5_b) at=22n
let upper_ones[1] = rail
meas tran rail find v(y6_b) at=22n
let upper_ones[2] = rail
meas tran rail find v(y7) at=22n
let upper_ones[3] = rail
meas tran rail find v(y8_b) at=22n
let upper_ones[4] = rail
let upper_zeros = vector(4)
meas tran rail find v(y5) at=22n
let upper_zeros[0] = rail
meas tran rail find v(y6) at=22n
let upper_zeros[1] = rail
meas tran rail find v(y7_b) at=22n
let upper_zeros[2] = rail
meas tran rail find v(y8) at=22n
let upper_zeros[3] = rail
let upper_dcdb_zeros = vector(1)
meas tran rail find v(y4_b) at=22n
let upper_dcdb_zeros[0] = rail

* Take magnitudes of the low levels, so that a rail a little below ground reads as low.
let lower_high = vecmin(lower_ones) / pck1_early
let lower_low = vecmax(abs(lower_zeros)) / pck1_early
let upper_idle = vecmax(abs(upper_idle_rails)) / pck1_early
let upper_high = vecmin(upper_ones) / pck2_late
let upper_low = vecmax(abs(upper_zeros)) / pck2_late
let lower_kept = vecmin(lower_kept_ones) / pck1_late
let lower_dcdb_low = vecmax(lower_dcdb_zeros)
let upper_dcdb_low = vecmax(upper_dcdb_zeros)
print lower_high lower_low upper_idle upper_high upper_low lower_kept lower_dcdb_low upper_dcdb_low
.endc
.end
