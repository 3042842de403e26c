gl_cascode tap admittances at one corner
.include ../ip/gl_cascode.spice
.param vdd=2.5 iref=100u range_high=1

* cell current as in the tap table, 2.2 mA high and 0.55 mA low at 100 uA,
* scaled with iref as the bias block scales it
.param icell={iref*22*(0.25+0.75*range_high)}

* bias, with vb set in .control for the cell current and vcas as in the tap table
vbias vb 0 dc 0.8
vcas vcas 0 dc 1.85
itarget 0 target dc {icell}
rtarget target 0 1

* collector at vcc less 25 ohm of back termination and load for four cells
vin b 0 dc 0 ac 1
vout c 0 dc {vdd-100*icell} ac 0

x1 b c vb vcas 0 gl_cascode

.control
set num_threads=1

* vb for the cell current
dc vbias 0.55 1.05 1m
let error = -i(vout) - v(target)
meas dc vb_v find v(vb) when error=0
let setting = vb_v
set vsetting = "$&setting"
alter vbias dc = $vsetting
destroy all

* operating point
op
let icell_ma = -1000*i(vout)
let vbe_v = v(x1.bi) - v(x1.ea)
echo "icell_ma = $&icell_ma"
echo "vbe_v = $&vbe_v"
destroy all

* base driven, collector shorted
ac lin 20 1e9 20e9
let yin = -i(vin)
let yfwd = -i(vout)
let gm_1g_ms = 1000*mag(yfwd[0])
let gm_20g_ms = 1000*mag(yfwd[19])
let cin_10g_ff = 1e15*imag(yin[9])/(2*pi*real(frequency[9]))
echo "gm_1g_ms = $&gm_1g_ms"
echo "gm_20g_ms = $&gm_20g_ms"
echo "cin_10g_ff = $&cin_10g_ff"
destroy all

* coupling corner and least input conductance up to 60 GHz
ac dec 20 1e6 60e9
let yin = -i(vin)
let gm = mag(-i(vout))
let gmid = gm[60]
meas ac coupling_corner_hz when gm=0.7071*gmid rise=1
let gin_min_us = 1e6*vecmin(real(yin))
echo "gin_min_us = $&gin_min_us"
destroy all

* collector driven, base shorted
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 20 1e9 20e9
let yout = -i(vout)
let cout_10g_ff = 1e15*imag(yout[9])/(2*pi*real(frequency[9]))
echo "cout_10g_ff = $&cout_10g_ff"
destroy all

ac dec 20 1e8 60e9
let gout_min_us = 1e6*vecmin(real(-i(vout)))
echo "gout_min_us = $&gout_min_us"
.endc
.end
