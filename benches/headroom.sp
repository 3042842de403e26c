gielink-ladder headroom of every signal npn13g2
.include ../ip/gielink.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k

* 2 ghz drive for about -10 dbm at the output, 11.3 db gain high and 4 db low
vp1 p1 vss dc 0 sin(0 {0.126-0.0715*range_high} 2e9)
rp1 p1 in 50
rp2 vcc out 50

xdut in out vcc vss iref range gielink

* start guess for the bias, since a mismatch draw at hot can leave the first
* operating point singular while self-heating is still off
.nodeset v(xdut.xcore.vb)=0.95 v(xdut.xcore.vcas)=1.9

.control
set num_threads=1
tran 5p 6n 2n 5p

* worst over the last 4 ns of every cell device
let vcb_min = 10
let vce_max = -10
* cell 1
let vcb_min = min(vcb_min, vecmin(v(xdut.xcore.x1.m) - v(xdut.xcore.x1.bi)))
let vcb_min = min(vcb_min, vecmin(v(xdut.c1) - v(xdut.xcore.x1.cb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x1.m) - v(xdut.xcore.x1.ea)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x1.m) - v(xdut.xcore.x1.eb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x1.m) - v(xdut.xcore.x1.ec)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x1.m) - v(xdut.xcore.x1.ed)))
let vce_max = max(vce_max, vecmax(v(xdut.c1) - v(xdut.xcore.x1.m)))
* cell 2
let vcb_min = min(vcb_min, vecmin(v(xdut.xcore.x2.m) - v(xdut.xcore.x2.bi)))
let vcb_min = min(vcb_min, vecmin(v(xdut.c2) - v(xdut.xcore.x2.cb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x2.m) - v(xdut.xcore.x2.ea)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x2.m) - v(xdut.xcore.x2.eb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x2.m) - v(xdut.xcore.x2.ec)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x2.m) - v(xdut.xcore.x2.ed)))
let vce_max = max(vce_max, vecmax(v(xdut.c2) - v(xdut.xcore.x2.m)))
* cell 3
let vcb_min = min(vcb_min, vecmin(v(xdut.xcore.x3.m) - v(xdut.xcore.x3.bi)))
let vcb_min = min(vcb_min, vecmin(v(xdut.c3) - v(xdut.xcore.x3.cb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x3.m) - v(xdut.xcore.x3.ea)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x3.m) - v(xdut.xcore.x3.eb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x3.m) - v(xdut.xcore.x3.ec)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x3.m) - v(xdut.xcore.x3.ed)))
let vce_max = max(vce_max, vecmax(v(xdut.c3) - v(xdut.xcore.x3.m)))
* cell 4
let vcb_min = min(vcb_min, vecmin(v(xdut.xcore.x4.m) - v(xdut.xcore.x4.bi)))
let vcb_min = min(vcb_min, vecmin(v(xdut.c4) - v(xdut.xcore.x4.cb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x4.m) - v(xdut.xcore.x4.ea)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x4.m) - v(xdut.xcore.x4.eb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x4.m) - v(xdut.xcore.x4.ec)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x4.m) - v(xdut.xcore.x4.ed)))
let vce_max = max(vce_max, vecmax(v(xdut.c4) - v(xdut.xcore.x4.m)))
let out_swing = vecmax(v(out,vcc)) - vecmin(v(out,vcc))
echo "vcb_min_v = $&vcb_min"
echo "vce_max_v = $&vce_max"
echo "out_swing_v = $&out_swing"
.endc
.end
