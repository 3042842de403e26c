gielink-ladder receive path, ringing after a kick at the input
.include ../ip/gielink_rx.spice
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

* 1 mv emf kick, 30 ps wide at 1 ns, small enough that 43 db of gain stays
* linear. Keep it equal to the kick that gielink.rails reads.
.param kick=0.001
vp1 p1 vss dc 0 pwl(0 0 1n 0 1.005n {kick} 1.025n {kick} 1.03n 0)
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
tran 1p 6.1n 0 2p
wrdata rx_kick.txt v(outp,outn) v(p1,vss)
.endc
.end
