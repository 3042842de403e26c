* start guess for the receive path's operating point, taken from a good one at
* typical, since mismatch draws left the first operating point singular
.nodeset v(xdut.xamp.xcore.vb)=0.95 v(xdut.xamp.xcore.vcas)=1.9
.nodeset v(xdut.xlim.vt)=1.25
+ v(xdut.xlim.l1p)=2.385 v(xdut.xlim.l1n)=2.385 v(xdut.xlim.l2p)=2.385 v(xdut.xlim.l2n)=2.385
+ v(xdut.xlim.l3p)=2.385 v(xdut.xlim.l3n)=2.385 v(xdut.xlim.fp)=1.53 v(xdut.xlim.fn)=1.53
+ v(xdut.xlim.de)=0.67 v(outp)=2.325 v(outn)=2.325 v(xdut.xlim.dcp)=1.46 v(xdut.xlim.dcn)=1.46
+ v(xdut.xlim.vcd)=2.32 v(xdut.xlim.xocl.fp)=2.325 v(xdut.xlim.xocl.fn)=2.325 v(xdut.xlim.xocl.ts)=1.39
+ v(xdut.xlim.vn)=0.98 v(xdut.xlim.xbias.pg)=1.43
