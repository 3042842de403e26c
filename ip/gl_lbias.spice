* gielink-ladder limiting stage: tail bias from irefl, and power-down
.subckt gl_lbias vcc vss irefl pd vt vn

* pmos widths
* 2.5 ua per square at l = 2 um, as in gl_bias
.param wref=80e-6 lp=2e-6

* reference
xmn0 irefl irefl vss vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xmn1 pgs irefl vss vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xmnen pg pdb pgs vss sg13_hv_nmos w=10e-6 l=0.5e-6 ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmp0 pg pg vcc vcc sg13_hv_pmos w={wref} l={lp} ng=8 as={0.19e-6*wref} ad={0.19e-6*wref} ps={wref+3.04e-6} pd={wref+3.04e-6}

* npn reference
* 5 x irefl into one nx=1 over 800 ohm sets vt for 0.5 ma an emitter and 0.4 v
* across every tail's rppd, which follows irefl and so is ptat. The tails draw
* about 20 ua of base current from it, 4% of the reference.
xmp1 vt pg vcc vcc sg13_hv_pmos w={5*wref} l={lp} ng=40 as={0.95e-6*wref} ad={0.95e-6*wref} ps={5*wref+15.2e-6} pd={5*wref+15.2e-6}
xqr vt vt er vss npn13G2 Nx=1
xrr er vss vss rppd w=2e-6 l=5.88e-6
xcvt vt vss cap_cmim w=50e-6 l=50e-6

* driver tail reference
* 3 x irefl into 1/48 of the driver's tail, for 14 ma
xmp2 vn pg vcc vcc sg13_hv_pmos w={3*wref} l={lp} ng=24 as={0.57e-6*wref} ad={0.57e-6*wref} ps={3*wref+9.12e-6} pd={3*wref+9.12e-6}
xmnd vn vn vss vss sg13_hv_nmos w=20e-6 l=0.5e-6 ng=2 as=5.3e-12 ad=5.3e-12 ps=31.06e-6 pd=31.06e-6
xcvn vn vss cap_cmim w=30e-6 l=30e-6

* power-down
* pd high lifts the mirror gate to vcc, breaks the reference sink and grounds
* vt and vn, so no tail draws from vcc
xmpinvpd pdb pd vcc vcc sg13_hv_pmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmninvpd pdb pd vss vss sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xmppd pg pdb vcc vcc sg13_hv_pmos w=1e-6 l=0.5e-6 ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xmnvt vt pd vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
xmnvn vn pd vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7e-6 pd=4.7e-6
.ends gl_lbias
