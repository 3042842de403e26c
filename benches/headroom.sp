gielink-ladder headroom of every signal npn13g2
.include ../ip/gielink.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

* 2 ghz drive for about -10 dbm at the output, 11.3 db gain high and 4 db low
vp1 p1 vss dc 0 sin(0 {0.126-0.0715*range_high} 2e9)
rp1 p1 in 50
rp2 vcc out 50

xdut in out vcc vss iref range pd ref trim gielink

* start guess for the bias, since a mismatch draw at hot can leave the first
* operating point singular while self-heating is still off
.nodeset v(xdut.xcore.vb)=0.95 v(xdut.xcore.vcas)=1.9

.control
set num_threads=1
tran 5p 6n 2n 5p

* worst over the last 4 ns of every cell device
* inner nets use the drawn core's flat names (x1_m for x1.m), because signoff maps
* schematic probes only on an instance of the drawn cell itself, not one level down.
* the common-emitter vce is taken to vss, so it includes the 23 mv emitter drop
* and reads slightly high; the drawn emitter nets carry no schematic names
let vcb_min = 10
let vce_max = -10
* cell 1
let vcb_min = min(vcb_min, vecmin(v(xdut.xcore.x1_m) - v(xdut.xcore.x1_bi)))
let vcb_min = min(vcb_min, vecmin(v(xdut.c1) - v(xdut.xcore.x1_cb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x1_m) - v(vss)))
let vce_max = max(vce_max, vecmax(v(xdut.c1) - v(xdut.xcore.x1_m)))
* cell 2
let vcb_min = min(vcb_min, vecmin(v(xdut.xcore.x2_m) - v(xdut.xcore.x2_bi)))
let vcb_min = min(vcb_min, vecmin(v(xdut.c2) - v(xdut.xcore.x2_cb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x2_m) - v(vss)))
let vce_max = max(vce_max, vecmax(v(xdut.c2) - v(xdut.xcore.x2_m)))
* cell 3
let vcb_min = min(vcb_min, vecmin(v(xdut.xcore.x3_m) - v(xdut.xcore.x3_bi)))
let vcb_min = min(vcb_min, vecmin(v(xdut.c3) - v(xdut.xcore.x3_cb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x3_m) - v(vss)))
let vce_max = max(vce_max, vecmax(v(xdut.c3) - v(xdut.xcore.x3_m)))
* cell 4
let vcb_min = min(vcb_min, vecmin(v(xdut.xcore.x4_m) - v(xdut.xcore.x4_bi)))
let vcb_min = min(vcb_min, vecmin(v(xdut.c4) - v(xdut.xcore.x4_cb)))
let vce_max = max(vce_max, vecmax(v(xdut.xcore.x4_m) - v(vss)))
let vce_max = max(vce_max, vecmax(v(xdut.c4) - v(xdut.xcore.x4_m)))
let out_swing = vecmax(v(out,vcc)) - vecmin(v(out,vcc))
echo "vcb_min_v = $&vcb_min"
echo "vce_max_v = $&vce_max"
echo "out_swing_v = $&out_swing"
.endc
.end
