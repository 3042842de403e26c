.subckt gl_bias vcc vss iref range pd vb vcas

* copies of the cell's resistors
* keep equal to xdega and to each bar of xbiasa and xbiasb (all rppd) in gl_cascode
.param wdeg=20e-6 ldeg=3.01e-6
.param wbase=1e-6 lbase=38.4e-6

* mirror ratios
* high is the replica current over iref in the high range. It is set from a run
* with self-heating on, because the cells run hotter than the replica.
.param high=10.94
* low is the low-range current over the high-range current, set from the gain
* run for 4.0 db at typical
.param low=0.2665
* stack is the vcas leg over iref. With xrshare's current from the back
* termination it holds vcas where the cells need it in the high range.
.param stack=1.68

* pmos widths
* 2.5 ua per square at l = 2 um, so vsg is near 1.07 v and the legs stay
* saturated down to 0.3 v
.param wref=80e-6 lp=2e-6
.param wlow={wref*high*low} whigh={wref*high*(1-low)} wstack={wref*stack}

* reference
xmn0 iref iref vss vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xmn1 pgs iref vss vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xmnen pg pdb pgs vss sg13_hv_nmos w=10e-6 l=0.5e-6 ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmp0 pg pg vcc vcc sg13_hv_pmos w={wref} l={lp} ng=8 as={0.19e-6*wref} ad={0.19e-6*wref} ps={wref+3.04e-6} pd={wref+3.04e-6}

* high-leg reference
* the high leg has a diode of its own, so switching it never disturbs pg and the
* low leg. Its sink is steered to vcc in the low range, which keeps the drain of
* xmn2 still and its gate charge off the iref node.
xmn2 hs iref vss vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xmnph hc pdb hs vss sg13_hv_nmos w=10e-6 l=0.5e-6 ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmnrh pgh range hc vss sg13_hv_nmos w=10e-6 l=0.5e-6 ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmnrl vcc rangeb hc vss sg13_hv_nmos w=10e-6 l=0.5e-6 ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmp5 pgh pgh vcc vcc sg13_hv_pmos w={wref} l={lp} ng=8 as={0.19e-6*wref} ad={0.19e-6*wref} ps={wref+3.04e-6} pd={wref+3.04e-6}

* replica feed, low leg
xmp1 vb pg vcc vcc sg13_hv_pmos w={wlow} l={lp} ng=22 as={0.19e-6*wlow} ad={0.19e-6*wlow} ps={wlow+8.36e-6} pd={wlow+8.36e-6}

* replica feed, high leg
* the range switch moves the gate of this leg rather than breaking its drain, so
* no switch drop is taken from the headroom above vb
xmp2 vb pgh vcc vcc sg13_hv_pmos w={whigh} l={lp} ng=66 as={0.19e-6*whigh} ad={0.19e-6*whigh} ps={whigh+25.08e-6} pd={whigh+25.08e-6}

* range switch
xmpoff pgh range vcc vcc sg13_hv_pmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xmpinv rangeb range vcc vcc sg13_hv_pmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmninv rangeb range vss vss sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6

* power-down
* pd high lifts both mirror gates to vcc, breaks both reference sinks and the
* diode stack of vcas, and grounds vb, so no leg draws from vcc
xmpinvpd pdb pd vcc vcc sg13_hv_pmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmninvpd pdb pd vss vss sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xmppd pg pdb vcc vcc sg13_hv_pmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xmppdh pgh pdb vcc vcc sg13_hv_pmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xmnvb vb pd vss vss sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6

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
* drops the same voltage as the cell's 20 kohm, so beta does not move the cells
xrb1 vb rb1 vss rppd w={wbase} l={lbase}
xrb2 rb1 rb2 vss rppd w={wbase} l={lbase}
xrb3 rb2 rb3 vss rppd w={wbase} l={lbase}
xrb4 rb3 rb vss rppd w={wbase} l={lbase}

* vb decoupling, 4 pf
xcvb vb vss cap_cmim w=51.6e-6 l=51.6e-6

* vcas stack
* vbe(nx=1) + vbe(nx=2) + 0.32 v. The 0.32 v term holds the cascode vce to 1.49 v
* at 2.625 v and -20 c in the low range, and leaves the common-emitter devices
* at least 0.18 v of collector-base voltage at every corner.
* this leg keeps only 0.38 v across its pmos at cold and 2.375 v, which still
* saturates it, and vcas moves by a few mv if it does not
xmp3 vcas pg vcc vcc sg13_hv_pmos w={wstack} l={lp} ng=8 as={0.19e-6*wstack} ad={0.19e-6*wstack} ps={wstack+3.04e-6} pd={wstack+3.04e-6}

* the rest of the stack current comes from the back-termination node through
* xrshare in gl_core, so vcas follows the collector line's dc level
xrcas vcas d1 vss rppd w=2e-6 l=9e-6
xqd1 d1 d1 d2 vss npn13G2 Nx=1
xqd2 d2 d2 ds vss npn13G2 Nx=2
* stack break for power-down, wide so that it adds only a few mv to vcas
xmnstack ds pdb vss vss sg13_hv_nmos w=20e-6 l=0.5e-6 ng=2 as=3.8e-12 ad=3.8e-12 ps=21.5e-6 pd=21.5e-6

* vcas decoupling, 4 pf
xcvcas vcas vss cap_cmim w=51.6e-6 l=51.6e-6
.ends gl_bias
