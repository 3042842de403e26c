gielink-ladder receive path, data after wake-up
.include ../ip/gielink_rx.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1
.param irefl=100u

* amp is the peak-to-peak level at the matched input port, so the emf swings +/-amp
.param amp=0.015

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
iirefl vss irefl dc {irefl}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k

* powered down until 30 ns
* keep these times equal to those of gielink.rxedge, which finds the edge from them
vpd pdrive vss pwl(0 {vdd} 30n {vdd} 30.1n 0)
rpd pdrive pd 1k

* 64 ones and 64 zeros at 20 gb/s, each run opening with a 50 ps raised-cosine
* edge, since a sharper or faster pattern doubled the run time on the extracted core.
* A behavioural source, so that the edges set no breakpoints.
* It starts halfway up an edge, at the pattern's mean, so that the operating point
* leaves no step on the amplifier's coupling capacitors.
.func cycle(t) {t + 25p - 6.4n*floor((t + 25p)/6.4n)}
bdata p1 vss v = amp * (cycle(time) < 3.2n ? (cycle(time) < 50p ? -cos(pi*cycle(time)/50p) : 1) : (cycle(time) < 3.25n ? cos(pi*(cycle(time) - 3.2n)/50p) : -1))
rp1 p1 in 50
rp2 vcc outp 50
rp3 vcc outn 50

xdut in outp outn vcc vss iref irefl range pd gielink_rx

* start guess for the powered-down bias, since the operating point of a core
* with its cells off stalled at the slow corner
.nodeset v(xdut.xamp.xcore.vb)=0 v(xdut.xamp.xcore.vcas)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(p1) v(vss) v(rdrive) v(pdrive)
option method=gear
tran 10p 580n 0 50p
wrdata rx_wake.txt v(outp,outn) v(p1,vss) v(rdrive,vss) v(pdrive,vss)
.endc
.end
