gielink-ladder receive path prbs7 eye at 20 gb/s, with the headroom of the limiting stage
.include ../ip/gielink_rx.spice
.include supply_grid.inc
.include prbs7_settled_20g.inc
.param vdd=2.5 iref=100u range_high=1
.param irefl=100u

* amp is the peak-to-peak level at the matched input port, so the emf swings +/-amp
.param amp=0.04

vsupply supply 0 {vdd}
iiref vss iref dc {iref}
iirefl vss irefl dc {irefl}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

xprbs p1 vss prbs7_settled_20g
rp1 p1 in 50
rp2 vcc outp 50
rp3 vcc outn 50

xdut in outp outn vcc vss iref irefl range pd gielink_rx

.include rx_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(vss) v(outn) v(outp) v(vcc) v(xdut.xlim.bn) v(xdut.mid) v(xdut.xlim.dcn) v(xdut.xlim.dcp) v(xdut.xlim.de) v(xdut.xlim.fn) v(xdut.xlim.fp) v(xdut.xlim.fcn) v(xdut.xlim.fcp) v(xdut.xlim.ftn) v(xdut.xlim.ftp) v(xdut.xlim.l1n) v(xdut.xlim.l1p) v(xdut.xlim.l2n) v(xdut.xlim.l2p) v(xdut.xlim.l3n) v(xdut.xlim.l3p) v(xdut.xlim.vcd) v(xdut.xlim.vt) v(xdut.xlim.xbias.er) v(xdut.xlim.xg1.en) v(xdut.xlim.xg1.ep) v(xdut.xlim.xg1.tn) v(xdut.xlim.xg1.tp) v(xdut.xlim.xg2.en) v(xdut.xlim.xg2.ep) v(xdut.xlim.xg2.tn) v(xdut.xlim.xg2.tp) v(xdut.xlim.xin.en) v(xdut.xlim.xin.ep) v(xdut.xlim.xin.tn) v(xdut.xlim.xin.tp)
option method=gear
* the square wave of prbs7_settled_20g settles the path from 2 to 164.5 ns and
* is not kept; the record starts 1 ns ahead of the pattern. Steps of at most
* 15 ps, the pattern's edge, so that no step spans the start of an edge after
* a long run (at 50 ps one did, in the cid bench at fast); 50 and 10 ps read
* the same eye (a run outside ci at typical, 200 mvpp, low range: 0.0835 ui)
tran 1p 177.3n 163.5n 15p
linearize v(outp) v(outn) v(p1) v(vss)
wrdata rx_eye.txt v(outp,outn) v(p1,vss)

* headroom of every npn13g2 of the limiting stage, over the whole record, settled
setplot tran1
let vce_max = -10
let vbc_max = -10
* xin pair
let vce_max = max(vce_max, vecmax(v(xdut.xlim.l1n) - v(xdut.xlim.xin.ep)))
let vbc_max = max(vbc_max, vecmax(v(xdut.mid) - v(xdut.xlim.l1n)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.l1p) - v(xdut.xlim.xin.en)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.bn) - v(xdut.xlim.l1p)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.xin.ep) - v(xdut.xlim.xin.tp)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.xin.ep)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.xin.en) - v(xdut.xlim.xin.tn)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.xin.en)))
* xg1 pair
let vce_max = max(vce_max, vecmax(v(xdut.xlim.l2n) - v(xdut.xlim.xg1.ep)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.l1p) - v(xdut.xlim.l2n)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.l2p) - v(xdut.xlim.xg1.en)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.l1n) - v(xdut.xlim.l2p)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.xg1.ep) - v(xdut.xlim.xg1.tp)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.xg1.ep)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.xg1.en) - v(xdut.xlim.xg1.tn)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.xg1.en)))
* xg2 pair
let vce_max = max(vce_max, vecmax(v(xdut.xlim.l3n) - v(xdut.xlim.xg2.ep)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.l2p) - v(xdut.xlim.l3n)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.l3p) - v(xdut.xlim.xg2.en)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.l2n) - v(xdut.xlim.l3p)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.xg2.ep) - v(xdut.xlim.xg2.tp)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.xg2.ep)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.xg2.en) - v(xdut.xlim.xg2.tn)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.xg2.en)))
* followers
let vce_max = max(vce_max, vecmax(v(vcc) - v(xdut.xlim.fp)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.l3p) - v(vcc)))
let vce_max = max(vce_max, vecmax(v(vcc) - v(xdut.xlim.fn)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.l3n) - v(vcc)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.fcp) - v(xdut.xlim.ftp)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.fcp)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.fcn) - v(xdut.xlim.ftn)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.fcn)))
* driver and cascode
let vce_max = max(vce_max, vecmax(v(xdut.xlim.dcp) - v(xdut.xlim.de)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.fp) - v(xdut.xlim.dcp)))
let vce_max = max(vce_max, vecmax(v(xdut.xlim.dcn) - v(xdut.xlim.de)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.fn) - v(xdut.xlim.dcn)))
let vce_max = max(vce_max, vecmax(v(outn) - v(xdut.xlim.dcp)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vcd) - v(outn)))
let vce_max = max(vce_max, vecmax(v(outp) - v(xdut.xlim.dcn)))
let vbc_max = max(vbc_max, vecmax(v(xdut.xlim.vcd) - v(outp)))
* bias
let vce_max = max(vce_max, vecmax(v(xdut.xlim.vt) - v(xdut.xlim.xbias.er)))
echo "vce_max_v = $&vce_max"
echo "vbc_max_v = $&vbc_max"
.endc
.end
