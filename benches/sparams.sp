gielink-ladder s-parameters
.include ../ip/gielink.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1

* supply, reference and range pin
vsupply supply 0 {vdd}
iiref vss iref dc {iref}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

* port 1 from 50 ohm, returned to the chip's vss
vp1 p1 vss dc 0 ac 1
rp1 p1 in 50

* port 2, 50 ohm load returned to the chip's vcc
vp2 p2 vcc dc 0 ac 0
rp2 p2 out 50

xdut in out vcc vss iref range pd ref trim gielink

* start guess for the bias, since a mismatch draw at hot can leave the first
* operating point singular while self-heating is still off
.nodeset v(xdut.xcore.vb)=0.95 v(xdut.xcore.vcas)=1.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(in) v(p2) v(out) v(vcc) v(vss)
ac dec 40 1e8 6e10
wrdata sparams_drive1.txt v(p1,vss) v(in,vss) v(p2,vcc) v(out,vcc)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 40 1e8 6e10
wrdata sparams_drive2.txt v(p1,vss) v(in,vss) v(p2,vcc) v(out,vcc)
.endc
.end
