gielink-ladder limiting stage alone, s-parameters from a 50-ohm source
.include ../ip/gielink.spice
.include ../ip/gl_limiter.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u
.param irefl=100u

vsupply supply 0 {vdd}
iirefl vss irefl dc {irefl}
vpd pdrive vss 0
rpd pdrive pd 1k

* port 1 from 50 ohm, returned to the chip's vss. Its emf starts 0.44 v below the
* supply, so the input rests 0.22 v below vcc as behind the amplifier's high range.
vp1 p1 vss dc {vdd-0.44} ac 1
rp1 p1 in 50

* ports 2 and 3, 50 ohm to the chip's vcc
vp2 p2 vcc dc 0 ac 0
rp2 p2 outp 50
vp3 p3 vcc dc 0 ac 0
rp3 p3 outn 50

xdut in ref trim outp outn vcc vss irefl pd gl_limiter
.include lim_ref.inc

.include lim_start.inc

.control
set num_threads=1
save v(p1) v(in) v(p2) v(outp) v(p3) v(outn) v(vcc) v(vss) v(aout)
* the input rests at the level of the amplifier's output, loaded as in the
* receive path, so that the offset loop takes what it takes there: a first
* operating point gives that level and the termination's division, and the
* port's emf is set from them
op
let division = (v(vcc) - v(in)) / (v(vcc) - v(p1))
let emf = v(vcc) - (v(vcc) - v(aout)) / division - v(vss)
alter @vp1[dc] = emf
set wr_singlescale
set wr_vecnames
* down to 10 khz for the low cut-off
ac dec 20 1e4 6e10
wrdata rx_drive1.txt v(p1,vss) v(in,vss) v(p2,vcc) v(outp,vcc) v(p3,vcc) v(outn,vcc)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 20 1e4 6e10
wrdata rx_drive2.txt v(p1,vss) v(in,vss) v(p2,vcc) v(outp,vcc) v(p3,vcc) v(outn,vcc)
alter @vp2[acmag] = 0
alter @vp3[acmag] = 1
ac dec 20 1e4 6e10
wrdata rx_drive3.txt v(p1,vss) v(in,vss) v(p2,vcc) v(outp,vcc) v(p3,vcc) v(outn,vcc)
.endc
.end
