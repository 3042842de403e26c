gielink-ladder receive path supply current, awake and powered down
.include ../ip/gielink_rx.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u range_high=1
.param irefl=100u

* supply ramp from zero, since an operating point at zero current stalls self-heating
vsupply supply 0 pwl(0 0 100n {vdd})
iiref vss iref dc {iref}
iirefl vss irefl dc {irefl}
vrange rdrive vss pwl(0 0 100n {range_high*vdd})
rrange rdrive range 1k
* powered down from 500 ns
vpd pdrive vss pwl(0 0 500n 0 501n {vdd})
rpd pdrive pd 1k

* idle ports, 50 ohm each
rp1 in vss 50
rp2 vcc outp 50
rp3 vcc outn 50

xdut in outp outn vcc vss iref irefl range pd gielink_rx

.control
set num_threads=1
save vsupply#branch
option method=gear
tran 0.2n 1000n 0 0.5n
meas tran idd_avg avg vsupply#branch from=400n to=500n
meas tran ipd_avg avg vsupply#branch from=900n to=1000n
let idd = -1000 * idd_avg
let ipd = -1e6 * ipd_avg
echo "idd_ma = $&idd"
echo "idd_pd_ua = $&ipd"
.endc
.end
