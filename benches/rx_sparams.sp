gielink-ladder receive path s-parameters
.include ../ip/gielink_rx.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1
.param irefl=100u

* supply, references, range and pd
vsupply supply 0 {vdd}
iiref vss iref dc {iref}
iirefl vss irefl dc {irefl}
vrange rdrive vss {range_high*vdd}
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

* port 1 from 50 ohm, returned to the chip's vss
vp1 p1 vss dc 0 ac 1
rp1 p1 in 50

* ports 2 and 3, the deserializer's 50 ohm to the chip's vcc
vp2 p2 vcc dc 0 ac 0
rp2 p2 outp 50
vp3 p3 vcc dc 0 ac 0
rp3 p3 outn 50

xdut in outp outn vcc vss iref irefl range pd gielink_rx

.include rx_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(in) v(p2) v(outp) v(p3) v(outn) v(vcc) v(vss)
ac dec 40 1e8 6e10
wrdata rx_drive1.txt v(p1,vss) v(in,vss) v(p2,vcc) v(outp,vcc) v(p3,vcc) v(outn,vcc)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 40 1e8 6e10
wrdata rx_drive2.txt v(p1,vss) v(in,vss) v(p2,vcc) v(outp,vcc) v(p3,vcc) v(outn,vcc)
alter @vp2[acmag] = 0
alter @vp3[acmag] = 1
ac dec 40 1e8 6e10
wrdata rx_drive3.txt v(p1,vss) v(in,vss) v(p2,vcc) v(outp,vcc) v(p3,vcc) v(outn,vcc)
.endc
.end
