gielink-ladder core tap capacitance
.include ../ip/gl_core.spice
.param vdd=2.5 iref=100u range_high=1

* supply, reference and range pin
vcc vcc 0 {vdd}
iiref 0 iref dc {iref}
vrange rdrive 0 {range_high*vdd}
rrange rdrive range 1k
vpd pdrive 0 0
rpd pdrive pd 1k

* base taps returned to vss through the line impedance
rb1 b1 0 50
rb2 b2 0 50
rb3 b3 0 50
rb4 b4 0 50

* collector taps fed from the supply through the back termination and load
rc1 vcc c1 25
rc2 vcc c2 25
rc3 vcc c3 25
rc4 vcc c4 25

* one probe current per tap, switched on in turn
ib1 0 b1 dc 0 ac 0
ib2 0 b2 dc 0 ac 0
ib3 0 b3 dc 0 ac 0
ib4 0 b4 dc 0 ac 0
ic1 0 c1 dc 0 ac 0
ic2 0 c2 dc 0 ac 0
ic3 0 c3 dc 0 ac 0
ic4 0 c4 dc 0 ac 0

* start guess for the bias, as in the amplifier benches
.nodeset v(xdut.vb)=0.95 v(xdut.vcas)=1.9

xdut b1 b2 b3 b4 bt c1 c2 c3 c4 ct vcc 0 iref range pd ref trim gl_core

.control
set num_threads=1
save b1 b2 b3 b4 c1 c2 c3 c4

* loaded capacitance, one tap driven at a time
alter @ib1[acmag] = 1
ac lin 1 1e9 1e9
let cap = 1e15 * imag(1 / v(b1)) / (2 * pi * 1e9)
echo b1_ff = $&cap
echo tap_ff = $&cap
alter @ib1[acmag] = 0

alter @ib2[acmag] = 1
ac lin 1 1e9 1e9
let cap = 1e15 * imag(1 / v(b2)) / (2 * pi * 1e9)
echo b2_ff = $&cap
echo tap_ff = $&cap
alter @ib2[acmag] = 0

alter @ib3[acmag] = 1
ac lin 1 1e9 1e9
let cap = 1e15 * imag(1 / v(b3)) / (2 * pi * 1e9)
echo b3_ff = $&cap
echo tap_ff = $&cap
alter @ib3[acmag] = 0

alter @ib4[acmag] = 1
ac lin 1 1e9 1e9
let cap = 1e15 * imag(1 / v(b4)) / (2 * pi * 1e9)
echo b4_ff = $&cap
echo tap_ff = $&cap
alter @ib4[acmag] = 0

alter @ic1[acmag] = 1
ac lin 1 1e9 1e9
let cap = 1e15 * imag(1 / v(c1)) / (2 * pi * 1e9)
echo c1_ff = $&cap
echo tap_ff = $&cap
alter @ic1[acmag] = 0

alter @ic2[acmag] = 1
ac lin 1 1e9 1e9
let cap = 1e15 * imag(1 / v(c2)) / (2 * pi * 1e9)
echo c2_ff = $&cap
echo tap_ff = $&cap
alter @ic2[acmag] = 0

alter @ic3[acmag] = 1
ac lin 1 1e9 1e9
let cap = 1e15 * imag(1 / v(c3)) / (2 * pi * 1e9)
echo c3_ff = $&cap
echo tap_ff = $&cap
alter @ic3[acmag] = 0

alter @ic4[acmag] = 1
ac lin 1 1e9 1e9
let cap = 1e15 * imag(1 / v(c4)) / (2 * pi * 1e9)
echo c4_ff = $&cap
echo tap_ff = $&cap
alter @ic4[acmag] = 0
.endc
.end
