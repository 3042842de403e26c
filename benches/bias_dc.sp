gielink-ladder bias block with four gain cells
.include ../ip/gl_bias.spice
.include ../ip/gl_cascode.spice
.param vdd=2.5 iref=100u range_high=1

* supply ramp from zero, since an operating point at zero current stalls self-heating
vcc vcc 0 pwl(0 0 200n {vdd})
iiref 0 iref dc {iref}
vrange rdrive 0 pwl(0 0 200n {range_high*vdd})
rrange rdrive range 1k
vpd pdrive 0 0
rpd pdrive pd 1k

* collector line at vcc less 25 ohm of back termination and load
vline vline 0 pwl(0 0 200n {vdd})
rline vline line 25
vc1 line c1 0
vc2 line c2 0
vc3 line c3 0
vc4 line c4 0

* base taps through the base-line termination
rb1 b1 0 50
rb2 b2 0 50
rb3 b3 0 50
rb4 b4 0 50

* vcas share from the back-termination node, as in gl_core
xrshare line vcas 0 rppd w=2e-6 l=24.3e-6

xbias vcc 0 iref range pd vb vcas gl_bias
x1 b1 c1 vb vcas 0 gl_cascode
x2 b2 c2 vb vcas 0 gl_cascode
x3 b3 c3 vb vcas 0 gl_cascode
x4 b4 c4 vb vcas 0 gl_cascode

.control
set num_threads=1
option method=gear reltol=1e-4
save vcc#branch vc1#branch vc2#branch vc3#branch vc4#branch vb vcas line
+ x1.m x1.bi x1.cb x1.ea x2.m x2.bi x3.m x3.bi x4.m x4.bi xbias.er1
tran 1n 600n 0 2n uic

* averages once settled
meas tran ibias avg vcc#branch from=500n to=600n
meas tran i1 avg vc1#branch from=500n to=600n
meas tran i2 avg vc2#branch from=500n to=600n
meas tran i3 avg vc3#branch from=500n to=600n
meas tran i4 avg vc4#branch from=500n to=600n
meas tran vbias avg v(vb) from=500n to=600n
meas tran vcascode avg v(vcas) from=500n to=600n
let vcb = v(x1.m) - v(x1.bi)
meas tran vcb1 avg vcb from=500n to=600n
let vcb = v(x2.m) - v(x2.bi)
meas tran vcb2 avg vcb from=500n to=600n
let vcb = v(x3.m) - v(x3.bi)
meas tran vcb3 avg vcb from=500n to=600n
let vcb = v(x4.m) - v(x4.bi)
meas tran vcb4 avg vcb from=500n to=600n
let vce = v(line) - v(x1.m)
meas tran vcecas avg vce from=500n to=600n
let vbe = v(x1.cb) - v(x1.m)
meas tran vbecas avg vbe from=500n to=600n

* cell emitter over replica emitter, near 1 when the resistor copies match
meas tran vemitter avg v(x1.ea) from=500n to=600n
meas tran vreplica avg v(xbias.er1) from=500n to=600n

let idd = -1000*ibias
let icell1 = 1000*i1
let icell2 = 1000*i2
let icell3 = 1000*i3
let icell4 = 1000*i4
let vcb_min = min(min(vcb1, vcb2), min(vcb3, vcb4))
let tracking = vemitter/vreplica
echo "idd_bias_ma = $&idd"
echo "icell1_ma = $&icell1"
echo "icell2_ma = $&icell2"
echo "icell3_ma = $&icell3"
echo "icell4_ma = $&icell4"
echo "vb_v = $&vbias"
echo "vcas_v = $&vcascode"
echo "vbe_cascode_v = $&vbecas"
echo "vcb_min_v = $&vcb_min"
echo "vce_cascode_v = $&vcecas"
echo "replica_tracking = $&tracking"
.endc
.end
