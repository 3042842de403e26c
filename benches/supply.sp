gielink-ladder supply current
.include ../ip/gielink.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1

* supply ramp from zero, since an operating point at zero current stalls self-heating
vsupply supply 0 pwl(0 0 100n {vdd})
iiref vss iref dc {iref}
vrange rdrive vss pwl(0 0 100n {range_high*vdd})
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

* idle ports, 50 ohm each
rp1 in vss 50
rp2 vcc out 50

xdut in out vcc vss iref range pd ref trim gielink

.control
set num_threads=1
* each cell's collector current is the difference of the collector-line coil
* currents on either side of its tap, because the drawn core keeps no device names
save vsupply#branch l.xdut.xlc0.lcoil#branch l.xdut.xlc1.lcoil#branch l.xdut.xlc2.lcoil#branch l.xdut.xlc3.lcoil#branch l.xdut.xlc4.lcoil#branch
tran 0.2n 400n 0 0.5n

* averages once settled
meas tran idd_avg avg vsupply#branch from=300n to=400n
meas tran il0 avg l.xdut.xlc0.lcoil#branch from=300n to=400n
meas tran il1 avg l.xdut.xlc1.lcoil#branch from=300n to=400n
meas tran il2 avg l.xdut.xlc2.lcoil#branch from=300n to=400n
meas tran il3 avg l.xdut.xlc3.lcoil#branch from=300n to=400n
meas tran il4 avg l.xdut.xlc4.lcoil#branch from=300n to=400n
let ic1 = il0 - il1
let ic2 = il1 - il2
let ic3 = il2 - il3
let ic4 = il3 - il4
let idd = -1000*idd_avg
let icell1 = 1000*ic1
let icell2 = 1000*ic2
let icell3 = 1000*ic3
let icell4 = 1000*ic4
echo "idd_ma = $&idd"
echo "icell1_ma = $&icell1"
echo "icell2_ma = $&icell2"
echo "icell3_ma = $&icell3"
echo "icell4_ma = $&icell4"
.endc
.end
