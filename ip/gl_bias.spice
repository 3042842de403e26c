.subckt gl_bias vcc vss iref range vb vcas

* copies of the cell's resistors
* keep equal to xdega and xbias (both rppd) in gl_cascode
.param wdeg=20e-6 ldeg=3.01e-6
.param wbase=2e-6 lbase=38.4e-6

* mirror ratios
* high is the replica current over iref in the high range. It is set from a run
* with self-heating on, because the cells run hotter than the replica.
.param high=10.94
* low is the low-range current over the high-range current, set from the gain
* run for 4.0 db at typical
.param low=0.2665
.param stack=1.0 stacklow=0.6

* pmos widths
* 2.5 ua per square at l = 2 um, so vsg is near 1.07 v and the legs stay
* saturated down to 0.3 v
.param wref=80e-6 lp=2e-6
.param wlow={wref*high*low} whigh={wref*high*(1-low)} wstack={wref*stack}
.param wstacklow={wref*stacklow}

* reference
xmn0 iref iref vss vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xmn1 pg iref vss vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xmp0 pg pg vcc vcc sg13_hv_pmos w={wref} l={lp} ng=8 as={0.19e-6*wref} ad={0.19e-6*wref} ps={wref+3.04e-6} pd={wref+3.04e-6}

* replica feed, low leg
xmp1 vb pg vcc vcc sg13_hv_pmos w={wlow} l={lp} ng=22 as={0.19e-6*wlow} ad={0.19e-6*wlow} ps={wlow+8.36e-6} pd={wlow+8.36e-6}

* replica feed, high leg
* the range switch moves the gate of this leg rather than breaking its drain, so
* no switch drop is taken from the headroom above vb
xmp2 vb pgh vcc vcc sg13_hv_pmos w={whigh} l={lp} ng=66 as={0.19e-6*whigh} ad={0.19e-6*whigh} ps={whigh+25.08e-6} pd={whigh+25.08e-6}

* range switch
xmpass pgh rangeb pg vcc sg13_hv_pmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmnpass pgh range pg vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmpoff pgh range vcc vcc sg13_hv_pmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xmpinv rangeb range vcc vcc sg13_hv_pmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmninv rangeb range vss vss sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6

* replica
* eight nx=1 against the cell's four nx=4 carry half a cell at its density. Eight
* instances, because the replica's area mismatch moves all four cells together.
xqr1 vb rb er1 vss npn13G2 Nx=1
xqr2 vb rb er2 vss npn13G2 Nx=1
xqr3 vb rb er3 vss npn13G2 Nx=1
xqr4 vb rb er4 vss npn13G2 Nx=1
xqr5 vb rb er5 vss npn13G2 Nx=1
xqr6 vb rb er6 vss npn13G2 Nx=1
xqr7 vb rb er7 vss npn13G2 Nx=1
xqr8 vb rb er8 vss npn13G2 Nx=1

* replica degeneration, 4 x rdeg each
* four series copies of the cell's rppd rather than one long bar, because the
* contact resistance would spoil a ratio taken from length alone
xrr1a er1 er1a vss rppd w={wdeg} l={ldeg}
xrr1b er1a er1b vss rppd w={wdeg} l={ldeg}
xrr1c er1b er1c vss rppd w={wdeg} l={ldeg}
xrr1d er1c vss vss rppd w={wdeg} l={ldeg}

xrr2a er2 er2a vss rppd w={wdeg} l={ldeg}
xrr2b er2a er2b vss rppd w={wdeg} l={ldeg}
xrr2c er2b er2c vss rppd w={wdeg} l={ldeg}
xrr2d er2c vss vss rppd w={wdeg} l={ldeg}

xrr3a er3 er3a vss rppd w={wdeg} l={ldeg}
xrr3b er3a er3b vss rppd w={wdeg} l={ldeg}
xrr3c er3b er3c vss rppd w={wdeg} l={ldeg}
xrr3d er3c vss vss rppd w={wdeg} l={ldeg}

xrr4a er4 er4a vss rppd w={wdeg} l={ldeg}
xrr4b er4a er4b vss rppd w={wdeg} l={ldeg}
xrr4c er4b er4c vss rppd w={wdeg} l={ldeg}
xrr4d er4c vss vss rppd w={wdeg} l={ldeg}

xrr5a er5 er5a vss rppd w={wdeg} l={ldeg}
xrr5b er5a er5b vss rppd w={wdeg} l={ldeg}
xrr5c er5b er5c vss rppd w={wdeg} l={ldeg}
xrr5d er5c vss vss rppd w={wdeg} l={ldeg}

xrr6a er6 er6a vss rppd w={wdeg} l={ldeg}
xrr6b er6a er6b vss rppd w={wdeg} l={ldeg}
xrr6c er6b er6c vss rppd w={wdeg} l={ldeg}
xrr6d er6c vss vss rppd w={wdeg} l={ldeg}

xrr7a er7 er7a vss rppd w={wdeg} l={ldeg}
xrr7b er7a er7b vss rppd w={wdeg} l={ldeg}
xrr7c er7b er7c vss rppd w={wdeg} l={ldeg}
xrr7d er7c vss vss rppd w={wdeg} l={ldeg}

xrr8a er8 er8a vss rppd w={wdeg} l={ldeg}
xrr8b er8a er8b vss rppd w={wdeg} l={ldeg}
xrr8c er8b er8c vss rppd w={wdeg} l={ldeg}
xrr8d er8c vss vss rppd w={wdeg} l={ldeg}

* replica base feed, 2 x the cell's
* drops the same voltage as the cell's 5 kohm, so beta does not move the cells
xrb1 vb rb1 vss rppd w={wbase} l={lbase}
xrb2 rb1 rb vss rppd w={wbase} l={lbase}

* vb decoupling, 4 pf
xcvb vb vss cap_cmim w=51.6e-6 l=51.6e-6

* vcas stack
* vbe(nx=1) + vbe(nx=2) + 0.32 v. The 0.32 v term holds the cascode vce to 1.49 v
* at 2.625 v and -20 c in the low range, and leaves the common-emitter devices
* at least 0.18 v of collector-base voltage at every corner.
* this leg keeps only 0.38 v across its pmos at cold and 2.375 v, which still
* saturates it, and vcas moves by a few mv if it does not
xmp3 vcas pg vcc vcc sg13_hv_pmos w={wstack} l={lp} ng=8 as={0.19e-6*wstack} ad={0.19e-6*wstack} ps={wstack+3.04e-6} pd={wstack+3.04e-6}

* low-range lift of vcas, because the output sits 0.16 v higher there
xmp4 vcas pgl vcc vcc sg13_hv_pmos w={wstacklow} l={lp} ng=4 as={0.19e-6*wstacklow} ad={0.19e-6*wstacklow} ps={wstacklow+1.52e-6} pd={wstacklow+1.52e-6}
xmpassl pgl range pg vcc sg13_hv_pmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmnpassl pgl rangeb pg vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmpoffl pgl rangeb vcc vcc sg13_hv_pmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6

* supply share of vcas
* a third of the supply step reaches vcas, so the cascode vce grows less at 2.625 v
* and its vcb keeps its margin at 2.375 v
xrsupply vcc vcas vss rppd w=2e-6 l=24.3e-6
xrcas vcas d1 vss rppd w=2e-6 l=9e-6
xqd1 d1 d1 d2 vss npn13G2 Nx=1
xqd2 d2 d2 vss vss npn13G2 Nx=2

* vcas decoupling, 4 pf
xcvcas vcas vss cap_cmim w=51.6e-6 l=51.6e-6
.ends gl_bias
