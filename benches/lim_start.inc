* start guess for the limiting stage's operating point, taken from a good one
* at typical, since mismatch draws can leave the first one singular
.nodeset v(xdut.vt)=1.25
+ v(xdut.l1p)=2.385 v(xdut.l1n)=2.385 v(xdut.l2p)=2.385 v(xdut.l2n)=2.385
+ v(xdut.l3p)=2.385 v(xdut.l3n)=2.385 v(xdut.fp)=1.53 v(xdut.fn)=1.53
+ v(xdut.de)=0.67 v(outp)=2.325 v(outn)=2.325 v(xdut.dcp)=1.46 v(xdut.dcn)=1.46
+ v(xdut.vcd)=2.32 v(xdut.xocl.fp)=2.325 v(xdut.xocl.fn)=2.325 v(xdut.xocl.ts)=1.39
+ v(xdut.vn)=0.98 v(xdut.xbias.pg)=1.43
