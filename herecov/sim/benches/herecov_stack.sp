* herecov_stack: each row runs from its own power clock
Xstack a0 a0_b a1 a1_b a2 a2_b a3 a3_b a4 a4_b y0 y0_b y1 y1_b y2 y2_b y3 y3_b y4 y4_b pck1 pck2 vss vdc herecov_stack
Vpck1 pck1 0 pwl(0 0 2n 0 4n {vdd} 30n {vdd})
Vpck2 pck2 0 pwl(0 0 12n 0 14n {vdd} 30n {vdd})
Vvss vss 0 0
Vvdc vdc 0 {vdc}

* lower row holds 1 and 0, upper row 1, 0 and 1
Va0 a0 0 {vdd}
Va0b a0_b 0 0
Va1 a1 0 0
Va1b a1_b 0 {vdd}
Va2 a2 0 {vdd}
Va2b a2_b 0 0
Va3 a3 0 0
Va3b a3_b 0 {vdd}
Va4 a4 0 {vdd}
Va4b a4_b 0 0

.control
set num_threads=1
tran 10p 24n

* PCK1 high, PCK2 still low
meas tran pck1_early find v(pck1) at=10n
meas tran y0_early find v(y0) at=10n
meas tran y0b_early find v(y0_b) at=10n
meas tran y1_early find v(y1) at=10n
meas tran y1b_early find v(y1_b) at=10n
meas tran y2_early find v(y2) at=10n
meas tran y2b_early find v(y2_b) at=10n
meas tran y3_early find v(y3) at=10n
meas tran y3b_early find v(y3_b) at=10n
meas tran y4_early find v(y4) at=10n
meas tran y4b_early find v(y4_b) at=10n

* both high
meas tran pck1_late find v(pck1) at=22n
meas tran pck2_late find v(pck2) at=22n
meas tran y0_late find v(y0) at=22n
meas tran y1b_late find v(y1_b) at=22n
meas tran y2_late find v(y2) at=22n
meas tran y2b_late find v(y2_b) at=22n
meas tran y3_late find v(y3) at=22n
meas tran y3b_late find v(y3_b) at=22n
meas tran y4_late find v(y4) at=22n
meas tran y4b_late find v(y4_b) at=22n

* Take maxima and minima as (a + b +- abs(a - b)) / 2, and magnitudes for the low levels.
let lower_high_min = (y0_early + y1b_early - abs(y0_early - y1b_early)) / 2
let lower_low_max = (abs(y0b_early) + abs(y1_early) + abs(abs(y0b_early) - abs(y1_early))) / 2
let upper_idle_a = (abs(y2_early) + abs(y2b_early) + abs(abs(y2_early) - abs(y2b_early))) / 2
let upper_idle_b = (abs(y3_early) + abs(y3b_early) + abs(abs(y3_early) - abs(y3b_early))) / 2
let upper_idle_c = (abs(y4_early) + abs(y4b_early) + abs(abs(y4_early) - abs(y4b_early))) / 2
let upper_idle_ab = (upper_idle_a + upper_idle_b + abs(upper_idle_a - upper_idle_b)) / 2
let upper_idle_max = (upper_idle_ab + upper_idle_c + abs(upper_idle_ab - upper_idle_c)) / 2
let upper_high_ab = (y2_late + y3b_late - abs(y2_late - y3b_late)) / 2
let upper_high_min = (upper_high_ab + y4_late - abs(upper_high_ab - y4_late)) / 2
let upper_low_ab = (abs(y2b_late) + abs(y3_late) + abs(abs(y2b_late) - abs(y3_late))) / 2
let upper_low_max = (upper_low_ab + abs(y4b_late) + abs(upper_low_ab - abs(y4b_late))) / 2
let lower_kept_min = (y0_late + y1b_late - abs(y0_late - y1b_late)) / 2

let lower_high = lower_high_min / pck1_early
let lower_low = lower_low_max / pck1_early
let upper_idle = upper_idle_max / pck1_early
let upper_high = upper_high_min / pck2_late
let upper_low = upper_low_max / pck2_late
let lower_kept = lower_kept_min / pck1_late
print lower_high lower_low upper_idle upper_high upper_low lower_kept
.endc
.end
