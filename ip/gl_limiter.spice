* gielink-ladder limiting stage
.include gl_cml.spice
.include gl_ocl.spice
.include gl_lbias.spice

.subckt gl_limiter in outp outn vcc vss irefl pd

* input termination, a copy of the amplifier's back termination
xrterm in vcc vss rppd w=20e-6 l=3.58e-6

* dc reference of the input
* both bases are fed through 20 kohm, so the pair's base current drops the same
* voltage on each side. The signal side is bypassed by 27.3 pF and the reference
* side decoupled to vcc by the same. The pair's own 14 kohm of input resistance
* shunts each resistor, so the corner is near 0.7 mhz rather than 0.3 mhz.
* 20 kohm rather than more, because at slow the base current and the offset
* loop's sink drop 0.25 v across it.
xrsig in bp vss rppd w=1e-6 l=76.65e-6
xcsig in bp cap_cmim w=135e-6 l=135e-6
xrref in bn vss rppd w=1e-6 l=76.65e-6
xcref bn vcc cap_cmim w=135e-6 l=135e-6

* input pair and gain stages, 5 ma each
xin bp bn l1p l1n vcc vss vt gl_cml
xg1 l1p l1n l2p l2n vcc vss vt gl_cml
xg2 l2p l2n l3p l3n vcc vss vt gl_cml

* followers, 2 ma each
* nx=2 runs them denser than the cascode, so that their vbe drop holds the
* driver's base-collector junction under 0.3 v forward
xqfp vcc l3p fp vss npn13G2 Nx=2
xqfn vcc l3n fn vss npn13G2 Nx=2
* 25 ohm above each tail takes 50 mv off its vce, which reaches 1.45 v at 2.625 v
xrfcp fp fcp vss rppd w=8e-6 l=0.5e-6
xrfcn fn fcn vss rppd w=8e-6 l=0.5e-6
xqftp fcp vt ftp vss npn13G2 Nx=4
xqftn fcn vt ftn vss npn13G2 Nx=4
xrftp ftp vss vss rppd w=8e-6 l=5.88e-6
xrftn ftn vss vss rppd w=8e-6 l=5.88e-6

* driver
* nx=10 holds 1.4 ma an emitter on the side that takes the whole tail, below the
* peak of ft, and keeps the driver's thermal shelf under 1 db
xqdp dcp fp de vss npn13G2 Nx=10
xqdn dcn fn de vss npn13G2 Nx=10
* the tail is an sg13_hv_nmos, because at cold and 2.375 v the common emitter
* sits only 0.4 v above vss, where an npn13G2 tail would forward-bias its
* base-collector junction by 0.6 v. 960 um keeps its overdrive near 0.3 v.
xmtail de vn vss vss sg13_hv_nmos w=960e-6 l=0.5e-6 ng=96 as=1.84e-10 ad=1.84e-10 ps=1.007e-3 pd=1.007e-3

* driver cascode
* bases 0.16 v below vcc keep the driver's vce near 0.8 v and the off device's
* below 1.45 v through every run of equal bits, with 0.35 v of output swing a
* side across the cascode's base-collector junction
xqcp outn vcd dcp vss npn13G2 Nx=10
xqcn outp vcd dcn vss npn13G2 Nx=10
* 215 ohm at 0.7 ma, a 1/24 copy of the driver's tail. An nmos sink, because
* an npn13G2 here would hold 2 v across it.
xrcd vcc vcd vss rppd w=2e-6 l=1.38e-6
xmcd vcd vn vss vss sg13_hv_nmos w=40e-6 l=0.5e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xccd vcd vcc cap_cmim w=30e-6 l=30e-6

* back terminations, 50 ohm at typical
xrbp outp vcc vss rppd w=20e-6 l=3.58e-6
xrbn outn vcc vss rppd w=20e-6 l=3.58e-6

* offset loop, sensing the outputs and correcting at the input pair's bases
xocl outp outn bp bn vcc vss vt gl_ocl

* bias
xbias vcc vss irefl pd vt vn gl_lbias

* supply decoupling, two damped units as in gl_core
xcd1 vcc vd1 cap_cmim w=49.8e-6 l=86.9e-6
xrd1 vd1 vss vss rsil w=6e-6 l=9e-6
xcd2 vcc vd2 cap_cmim w=49.8e-6 l=86.9e-6
xrd2 vd2 vss vss rsil w=6e-6 l=9e-6

* estimated wiring, until the core is drawn
cwin in vss 20f
cwoutp outp vss 30f
cwoutn outn vss 30f
cwfp fp vss 10f
cwfn fn vss 10f
.ends gl_limiter
