* start guess for the limiting stage's operating point, from a good one at
* typical and referred to vdd, since mismatch draws and the supply corners can
* leave the first one singular; ref, trim and the amplifier's output too,
* since mismatch sample 27 at typical lost its operating point without them
.nodeset v(xdut.vt)=1.25 v(xref.xcore.vb)=0.95 v(xref.xcore.vcas)=1.9
+ v(xdut.l1p)={vdd-0.115} v(xdut.l1n)={vdd-0.115} v(xdut.l2p)={vdd-0.115} v(xdut.l2n)={vdd-0.115}
+ v(xdut.l3p)={vdd-0.115} v(xdut.l3n)={vdd-0.115} v(xdut.fp)={vdd-0.97} v(xdut.fn)={vdd-0.97}
+ v(xdut.de)=0.67 v(outp)={vdd-0.175} v(outn)={vdd-0.175} v(xdut.dcp)={vdd-1.04} v(xdut.dcn)={vdd-1.04}
+ v(xdut.vcd)={vdd-0.155} v(xdut.xocl.fp)={vdd-0.175} v(xdut.xocl.fn)={vdd-0.175} v(xdut.xocl.ts)=1.11
+ v(xdut.vn)=0.98 v(xdut.bn)={vdd-0.22}
+ v(ref)={vdd-0.22} v(trim)=0.9 v(aout)={vdd-0.22}
