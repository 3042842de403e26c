gielink-ladder limiting stage alone, supply current
.include ../ip/gielink.spice
.include ../ip/gl_limiter.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u
.param irefl=100u

vsupply supply 0 pwl(0 0 100n {vdd})
iirefl vss irefl dc {irefl}
vpd pdrive vss 0
rpd pdrive pd 1k

* the input rests 0.22 v below vcc as behind the amplifier's high range, fed
* from a source of its own so that its current is not counted
vin p1 0 pwl(0 0 100n {vdd-0.44})
rp1 p1 in 50
rp2 vcc outp 50
rp3 vcc outn 50

xdut in ref trim outp outn vcc vss irefl pd gl_limiter

* the amplifier gives ref and takes trim, as in the receive path, from a
* supply of its own so that its current is not counted
vsupplya vcca 0 pwl(0 0 100n {vdd})
iiref vss iref dc {iref}
vrefrange refrange vss pwl(0 0 100n {vdd})
rrefrange refrange range 1k
rrefin vss ain 50
rrefout vcca aout 50
xref ain aout vcca vss iref range pd ref trim gielink

.control
set num_threads=1
save vsupply#branch vin#branch
option method=gear
tran 0.2n 400n 0 0.5n
meas tran idd_avg avg vsupply#branch from=300n to=400n
meas tran iin_avg avg vin#branch from=300n to=400n
* the input source's current returns through the termination into vcc
let idd = -1000 * (idd_avg + iin_avg)
echo "idd_ma = $&idd"
.endc
.end
