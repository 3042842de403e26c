gielink-ladder limiting stage alone, input-referred offset
.include ../ip/gielink.spice
.include ../ip/gl_limiter.spice
.include supply_grid.inc
.param vdd=2.5 iref=100u
.param irefl=100u

vsupply supply 0 {vdd}
iirefl vss irefl dc {irefl}
vpd pdrive vss 0
rpd pdrive pd 1k

* the input rests 0.22 v below vcc as behind the amplifier's high range
vp1 p1 vss dc {vdd-0.44} ac 1
rp1 p1 in 50
rp2 vcc outp 50
rp3 vcc outn 50

xdut in ref trim outp outn vcc vss irefl pd gl_limiter
.include lim_ref.inc

.include lim_start.inc

.control
set num_threads=1
* the input rests at the level of the amplifier's output, loaded as in the
* receive path, so that the offset loop takes what it takes there: a first
* operating point gives that level and the termination's division, and the
* port's emf is set from them
op
let division = (v(vcc) - v(in)) / (v(vcc) - v(p1))
let emf = v(vcc) - (v(vcc) - v(aout)) / division - v(vss)
alter @vp1[dc] = emf
* output offset over the gain at 1 ghz from the limiting stage's input
op
let vos = v(outp) - v(outn)
ac lin 1 1e9 1e9
let gain = mag(v(outp) - v(outn)) / mag(v(in) - v(vcc))
let offset = 1000 * abs(op2.vos) / gain
let vos_mv = 1000 * op2.vos
echo "offset_mv = $&offset"
echo "output_offset_mv = $&vos_mv"
.endc
.end
