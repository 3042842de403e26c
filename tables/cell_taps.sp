gl_cascode tap admittances in both ranges

.include ../ip/gl_cascode.spice

* bench bias
vbias vb 0 dc 0.85
vcas vcas 0 dc 1.85
vin b 0 dc 0 ac 1
vout c 0 dc 2.28 ac 0

x1 b c vb vcas 0 gl_cascode

.control
set noaskquit

* vb is found from a dc sweep, then the cell is run at 2.2 mA and 0.55 mA
foreach target 2.2e-3 0.55e-3
  dc vbias 0.75 0.95 1e-3
  let icell = -i(vout)
  meas dc vset find v(vb) when icell=$target
  let setting = vset
  set vsetting = "$&setting"
  alter vbias dc = $vsetting
  destroy all

  op
  let icell = -i(vout)
  let vbe = v(x1.bi) - v(x1.ea)
  let vcbce = v(x1.m) - v(x1.bi)
  let vcbcb = v(c) - v(x1.cb)
  let vcece = v(x1.m) - v(x1.ea)
  let vcecb = v(c) - v(x1.m)
  echo dc $target $vsetting $&icell $&vbe $&vcbce $&vcbcb $&vcece $&vcecb
  destroy all

* base driven, collector shorted
  alter @vin[acmag] = 1
  alter @vout[acmag] = 0
  ac lin 20 1e9 20e9
  let yin = -i(vin)
  let yfwd = -i(vout)
  foreach index 0 4 9 19
    let freq = real(frequency[$index])
    let cin = imag(yin[$index])/(2*pi*freq)
    let gin = real(yin[$index])
    let gm = mag(yfwd[$index])
    echo fwd $target $&freq $&cin $&gin $&gm
  end
  destroy all

* coupling corner and input conductance up to 60 GHz
  ac dec 20 1e6 60e9
  let yin = -i(vin)
  let gm = mag(-i(vout))
  let gmid = gm[60]
  meas ac corner when gm=0.7071*gmid rise=1
  let ginmin = vecmin(real(yin))
  echo wide $target $&gmid $&corner $&ginmin
  destroy all

* collector driven, base shorted
  alter @vin[acmag] = 0
  alter @vout[acmag] = 1
  ac lin 20 1e9 20e9
  let yout = -i(vout)
  foreach index 0 4 9 19
    let freq = real(frequency[$index])
    let cout = imag(yout[$index])/(2*pi*freq)
    let gout = real(yout[$index])
    echo rev $target $&freq $&cout $&gout
  end
  destroy all

  ac dec 20 1e8 60e9
  let goutmin = vecmin(real(-i(vout)))
  echo widerev $target $&goutmin
  destroy all
end
.endc
.end
