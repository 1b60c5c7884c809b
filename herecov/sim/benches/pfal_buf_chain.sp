pfal_buf five-stage four-phase chain, schematic
* Stage k sits on phase k, and stage 5 on phase 1 again. Stage 5 gets its
* own copy of PCK1 so that every stage's clock energy is measured apart.
* herecov/sim/sizing.py rewrites the .param, .lib and .temp lines below.

.param vdd=1.2
.param freq=100e6
.param wtree=0.5u
.param wlatn=0.3u
.param wlatp=0.3u
.param cload=2f
.param cycles=16
.param settling=2
.param energy_cycles=12

.param period={1/freq}
.param q={period/4}
.csparam tstop={cycles*period}
.csparam tstep={period/1000}
.csparam energy_start={settling*period}
.csparam energy_stop={(settling+energy_cycles)*period}

.lib cornerMOSlv.lib mos_tt
.temp 25

.subckt pfal_buf a a_b y y_b pck vss
XMP1 y y_b pck pck sg13_lv_pmos w={wlatp} l=0.13u ng=1 m=1
XMP2 y_b y pck pck sg13_lv_pmos w={wlatp} l=0.13u ng=1 m=1
XMN1 y y_b vss vss sg13_lv_nmos w={wlatn} l=0.13u ng=1 m=1
XMN2 y_b y vss vss sg13_lv_nmos w={wlatn} l=0.13u ng=1 m=1
XMF pck a y vss sg13_lv_nmos w={wtree} l=0.13u ng=1 m=1
XMFB pck a_b y_b vss sg13_lv_nmos w={wtree} l=0.13u ng=1 m=1
.ends

* power clocks, phase k rises from (k+1)*T/4
VPCK1 pck1 0 pulse(0 {vdd} {2*q} {q} {q} {q} {period})
VPCK2 pck2 0 pulse(0 {vdd} {3*q} {q} {q} {q} {period})
VPCK3 pck3 0 pulse(0 {vdd} {4*q} {q} {q} {q} {period})
VPCK4 pck4 0 pulse(0 {vdd} {5*q} {q} {q} {q} {period})
VPCK5 pck5 0 pulse(0 {vdd} {2*q} {q} {q} {q} {period})
VVSS vss 0 0

* dual-rail data on phase 0, bits 1 1 0 0 1 0 1 1 1 0 0 0 repeated
VD d 0 pwl(
+ 0 0
+ {1*q} 0 {2*q} {vdd} {3*q} {vdd} {4*q} 0
+ {5*q} 0 {6*q} {vdd} {7*q} {vdd} {8*q} 0
+ {17*q} 0 {18*q} {vdd} {19*q} {vdd} {20*q} 0
+ {25*q} 0 {26*q} {vdd} {27*q} {vdd} {28*q} 0
+ {29*q} 0 {30*q} {vdd} {31*q} {vdd} {32*q} 0
+ {33*q} 0 {34*q} {vdd} {35*q} {vdd} {36*q} 0
+ {48*q} 0) r=0
VD_B d_b 0 pwl(
+ 0 0
+ {9*q} 0 {10*q} {vdd} {11*q} {vdd} {12*q} 0
+ {13*q} 0 {14*q} {vdd} {15*q} {vdd} {16*q} 0
+ {21*q} 0 {22*q} {vdd} {23*q} {vdd} {24*q} 0
+ {37*q} 0 {38*q} {vdd} {39*q} {vdd} {40*q} 0
+ {41*q} 0 {42*q} {vdd} {43*q} {vdd} {44*q} 0
+ {45*q} 0 {46*q} {vdd} {47*q} {vdd} {48*q} 0) r=0

X1 d d_b y1 y1_b pck1 vss pfal_buf
X2 y1 y1_b y2 y2_b pck2 vss pfal_buf
X3 y2 y2_b y3 y3_b pck3 vss pfal_buf
X4 y3 y3_b y4 y4_b pck4 vss pfal_buf
X5 y4 y4_b y5 y5_b pck5 vss pfal_buf

C1 y1 0 {cload}
C1B y1_b 0 {cload}
C2 y2 0 {cload}
C2B y2_b 0 {cload}
C3 y3 0 {cload}
C3B y3_b 0 {cload}
C4 y4 0 {cload}
C4B y4_b 0 {cload}
C5 y5 0 {cload}
C5B y5_b 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
* End a run that goes astray by its step count, not by wall time.
stop after 400000
tran $&tstep $&tstop 0 $&tstep

* Integrate stage 3's clock energy a second time, for sizing.py to compare.
* Keep these lines whole, because ngspice drops + continuations in .control.
* A source's current is counted flowing in at its + node, so -v*i is the
* power PCK3 delivers.
let pck3_power = -v(pck3)*i(vpck3)
let pck3_gain = (pck3_power+abs(pck3_power))/2
let pck3_loss = (abs(pck3_power)-pck3_power)/2
meas tran pck3_delivered integ pck3_gain from=$&energy_start to=$&energy_stop
meas tran pck3_recovered integ pck3_loss from=$&energy_start to=$&energy_stop
meas tran pck3_net integ pck3_power from=$&energy_start to=$&energy_stop
print pck3_delivered pck3_recovered pck3_net

wrdata chain.txt v(d) v(d_b) v(pck1) v(pck2) v(pck3) v(pck4) v(pck5) i(vpck1) i(vpck2) i(vpck3) i(vpck4) i(vpck5) v(y1) v(y1_b) v(y2) v(y2_b) v(y3) v(y3_b) v(y4) v(y4_b) v(y5) v(y5_b)
.endc

.end
