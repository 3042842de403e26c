gielink-ladder with the estimated rail model of the drawn core
.include ../ip/gl_coil.spice
.include ../ip/gl_cascode.spice
.include ../ip/gl_bias.spice
.include ../build/rails/gl_core_rails.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1 rail_scale=2

* 50 mv emf kick, small enough that the output stays linear
.param kick=0.05

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

* port 1 returns to the core's vss pin at the input end, port 2 to the vcc rail
* at the output end. The kick is 30 ps wide at 1 ns; keep it equal to the one
* of gielink.rails.
vp1 p1 vss dc 0 ac 1 pwl(0 0 1n 0 1.005n {kick} 1.025n {kick} 1.03n 0)
rp1 p1 in 50
vp2 p2 vccr dc 0 ac 0
rp2 p2 out 50

* ref and trim are left open, since the core decouples ref to vcc and feeds trim from vb
xdut in out vcc vss iref range pd ref trim vccr vssr gielink_rails scale={rail_scale}

* start guess for the bias, the collector line, ref and the cascodes' emitters. From the
* bias guess alone the operating point at slow in the high range ran into a NaN in
* the hbt self-heating.
.nodeset v(xdut.xcore.vb)=0.95 v(xdut.xcore.vcas)=1.9
.nodeset v(xdut.xcore.x1.m)=1.0 v(xdut.xcore.x2.m)=1.0 v(xdut.xcore.x3.m)=1.0 v(xdut.xcore.x4.m)=1.0
.nodeset v(xdut.xcore.xrep.m)=1.0 v(ref)={vdd-0.2}
.nodeset v(xdut.ct)={vdd-0.1} v(xdut.c1)={vdd-0.1} v(xdut.c2)={vdd-0.1} v(xdut.c3)={vdd-0.1}
.nodeset v(xdut.c4)={vdd-0.1} v(out)={vdd-0.1}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(in) v(p2) v(out) v(vcc) v(vss) v(vccr)
ac dec 40 1e8 6e10
wrdata sparams_drive1.txt v(p1,vss) v(in,vss) v(p2,vccr) v(out,vccr)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 40 1e8 6e10
wrdata sparams_drive2.txt v(p1,vss) v(in,vss) v(p2,vccr) v(out,vccr)

* kick at the input, with the ringing read from 3 ns after it
option method=gear
tran 1p 6.1n 0 2p
linearize v(out) v(vccr) v(p1) v(vss)
wrdata rails_kick.txt v(out,vccr) v(p1,vss)
.endc
.end
