* start guess for the receive path's operating point, from a good one at
* typical and referred to vdd, since mismatch draws and the supply corners can
* leave the first one singular
.nodeset v(xdut.xamp.xcore.vb)=0.95 v(xdut.xamp.xcore.vcas)=1.9
.nodeset v(xdut.xlim.vt)=1.25
+ v(xdut.xlim.l1p)={vdd-0.115} v(xdut.xlim.l1n)={vdd-0.115} v(xdut.xlim.l2p)={vdd-0.115} v(xdut.xlim.l2n)={vdd-0.115}
+ v(xdut.xlim.l3p)={vdd-0.115} v(xdut.xlim.l3n)={vdd-0.115} v(xdut.xlim.fp)={vdd-0.97} v(xdut.xlim.fn)={vdd-0.97}
+ v(xdut.xlim.de)=0.67 v(outp)={vdd-0.175} v(outn)={vdd-0.175} v(xdut.xlim.dcp)={vdd-1.04} v(xdut.xlim.dcn)={vdd-1.04}
+ v(xdut.xlim.vcd)={vdd-0.155} v(xdut.xlim.xocl.fp)={vdd-0.175} v(xdut.xlim.xocl.fn)={vdd-0.175} v(xdut.xlim.xocl.ts)=1.11
+ v(xdut.xlim.vn)=0.98
