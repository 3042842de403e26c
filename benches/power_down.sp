gielink-ladder power-down current, match and wake-up
.include ../ip/gielink.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k

* powered down until 200 ns, then awake
* keep these times equal to those of gielink.powerdown, which finds the edge from them
vpd pdrive vss pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpd pdrive pd 1k

* ports as in the s-parameter bench, idle in the transient
vp1 p1 vss dc 0 ac 1
rp1 p1 in 50
vp2 p2 vcc dc 0 ac 0
rp2 p2 out 50

xdut in out vcc vss iref range pd ref trim gielink

* start guess for the powered-down bias, since the operating point of a core
* with its cells off stalled at the slow corner; ref and trim too, since with
* the replica off and trim open the high range stalled at typical
.nodeset v(xdut.xcore.vb)=0 v(xdut.xcore.vcas)={vdd} v(ref)={vdd} v(trim)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(in) v(p2) v(out) v(vcc) v(vss) vsupply#branch l.xdut.xlc0.lcoil#branch l.xdut.xlc1.lcoil#branch l.xdut.xlc2.lcoil#branch l.xdut.xlc3.lcoil#branch l.xdut.xlc4.lcoil#branch v(pdrive)

* match, from the powered-down operating point
ac dec 40 1e8 1.2e10
wrdata sparams_drive1.txt v(p1,vss) v(in,vss) v(p2,vcc) v(out,vcc)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 40 1e8 1.2e10
wrdata sparams_drive2.txt v(p1,vss) v(in,vss) v(p2,vcc) v(out,vcc)

* supply current while down, then wake-up
* each cell's collector current is the difference of the collector-line coil
* currents on either side of its tap, because the drawn core keeps no device names
option method=gear
tran 0.2n 1200n 0 0.5n
wrdata power_down.txt vsupply#branch l.xdut.xlc0.lcoil#branch l.xdut.xlc1.lcoil#branch l.xdut.xlc2.lcoil#branch l.xdut.xlc3.lcoil#branch l.xdut.xlc4.lcoil#branch v(pdrive,vss)
.endc
.end
