gielink-ladder noise figure
.include ../ip/gielink.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

* 50 ohm source, its noise is the reference
vp1 p1 vss dc 0 ac 1
rp1 p1 in 50

* the load's own noise belongs to the next stage
rp2 vcc out 50 noisy=0

xdut in out vcc vss iref range pd ref trim gielink

* start guess for the bias, since a mismatch draw at hot can leave the first
* operating point singular while self-heating is still off
.nodeset v(xdut.xcore.vb)=0.95 v(xdut.xcore.vcas)=1.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out,vcc) vp1 lin 40 0.5e9 20e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
