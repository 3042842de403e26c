gielink-ladder receive path noise, for the sensitivity estimate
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

vp1 p1 vss dc 0 ac 1
rp1 p1 in 50
rp2 vcc outp 50
rp3 vcc outn 50

xdut in outp outn vcc vss iref irefl range pd gielink_rx

.include rx_start.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the default matrix solver, since klu breaks .noise
ac dec 40 1e6 6e10
wrdata rx_gain.txt v(outp,outn) v(in,vss)
noise v(outp,outn) vp1 dec 40 1e6 6e10
setplot noise1
wrdata rx_noise.txt onoise_spectrum
.endc
.end
