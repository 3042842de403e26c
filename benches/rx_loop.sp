gielink-ladder receive path, loop gain of the offset loop
.include ../ip/gielink.spice
* gl_limiter with its offset loop opened for ac, written by make gds
.include ../build/rx/gl_limiter_loop.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1
.param irefl=100u

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
iirefl vss irefl dc {irefl}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

vp1 p1 vss dc 0
rp1 p1 in 50
rp2 vcc outp 50
rp3 vcc outn 50

xamp in mid vcc vss iref range pd ref trim gielink
xlim mid ref trim outp outn vcc vss irefl pd gl_limiter_loop

.nodeset v(xamp.xcore.vb)=0.95 v(xamp.xcore.vcas)=1.9 v(xlim.vt)=1.25 v(xlim.vn)=0.98 v(xlim.fp)=1.53 v(xlim.fn)=1.53 v(xlim.de)=0.67

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100 1e8
* a negative-feedback loop gives t real and positive at low frequency
let tloop = -v.xlim.vret#branch
wrdata loop.txt tloop
.endc
.end
