gielink-ladder limiting stage alone, input-referred offset
.include ../ip/gl_limiter.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u
.param irefl={iref}

vsupply supply 0 {vdd}
iirefl vss irefl dc {irefl}
vpd pdrive vss 0
rpd pdrive pd 1k

* the input rests 0.22 v below vcc as behind the amplifier's high range
vp1 p1 vss dc {vdd-0.44} ac 1
rp1 p1 in 50
rp2 vcc outp 50
rp3 vcc outn 50

xdut in outp outn vcc vss irefl pd gl_limiter

.include lim_start.inc

.control
set num_threads=1
* output offset over the gain at 1 ghz from the limiting stage's input
op
let vos = v(outp) - v(outn)
ac lin 1 1e9 1e9
let gain = mag(v(outp) - v(outn)) / mag(v(in) - v(vcc))
let offset = 1000 * abs(op1.vos) / gain
let vos_mv = 1000 * op1.vos
echo "offset_mv = $&offset"
echo "output_offset_mv = $&vos_mv"
.endc
.end
