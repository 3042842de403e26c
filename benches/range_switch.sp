gielink-ladder range switching time
.include ../ip/gielink.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u

vsupply supply 0 {vdd}
iiref vss iref dc {iref}

* low range, high at 50 ns, low again at 550 ns
* keep these times equal to those of gielink.switching, which finds the edges from them
vrange rdrive vss pwl(0 0 50n 0 50.1n {vdd} 550n {vdd} 550.1n 0)
rrange rdrive range 1k
vpd pdrive vss 0
rpd pdrive pd 1k

rp1 in vss 50
rp2 vcc out 50

xdut in out vcc vss iref range pd ref trim gielink

* bias start guess, because self-heating stalls an operating point at zero current
.nodeset v(xdut.xcore.vb)=0.95 v(xdut.xcore.vcas)=1.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcc) v(out) v(rdrive) v(vss)

* 500 ns in each range, because the switch to high takes up to 270 ns at slow and cold
tran 0.1n 1050n 0 0.5n
wrdata range_switch.txt v(vcc,out) v(rdrive,vss)
.endc
.end
