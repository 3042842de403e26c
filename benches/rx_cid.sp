gielink-ladder receive path eye at 20 gb/s with 72 consecutive identical digits
.include ../ip/gielink_rx.spice
.include supply_grid.inc
.include cid72_settled_20g.inc
.param vdd=2.5 iref=100u range_high=1
.param irefl=100u

* amp is the peak-to-peak level at the matched input port, so the emf swings +/-amp
.param amp=0.015

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
iirefl vss irefl dc {irefl}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

xcid p1 vss cid72_settled_20g
rp1 p1 in 50
rp2 vcc outp 50
rp3 vcc outn 50

xdut in outp outn vcc vss iref irefl range pd gielink_rx

.include rx_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(vss) v(outp) v(outn)
option method=gear
* the square wave of cid72_settled_20g settles the path from 2 to 164.5 ns and
* is not kept; steps of at most 15 ps as in rx_eye.sp
tran 1p 190.85n 163.5n 15p
linearize v(outp) v(outn) v(p1) v(vss)
wrdata rx_cid.txt v(outp,outn) v(p1,vss)
.endc
.end
