gielink-ladder prbs7 eye at 20 gb/s
.include ../ip/gielink.spice
.include supply_grid.inc
.include prbs7_20g.inc
.param vdd=2.5 iref=100u range_high=1

* 40 mvpp at the matched input port, so the emf swings +/-40 mv
.param amp=0.04

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

xprbs p1 vss prbs7_20g
rp1 p1 in 50
rp2 vcc out 50

xdut in out vcc vss iref range pd ref trim gielink

* start guess for the bias, since a mismatch draw at hot can leave the first
* operating point singular while self-heating is still off
.nodeset v(xdut.xcore.vb)=0.95 v(xdut.xcore.vcas)=1.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(out) v(vcc) v(vss)
* gear integration. The stalls once met with either method (timestep too small
* in an npn13g2 of the drawn core) came from the breakpoints of the old pwl
* source, which benches/prbs7_20g.inc no longer sets.
option method=gear
tran 1p 21.1n 0 2p
linearize v(out) v(p1) v(vcc) v(vss)
wrdata eye.txt v(out,vcc) v(p1,vss)
.endc
.end
