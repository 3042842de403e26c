* gielink-ladder limiting stage
.include gl_cml.spice
.include gl_ocl.spice
.include gl_lbias.spice

.subckt gl_limiter in ref trim outp outn vcc vss irefl pd

* input termination, a copy of the amplifier's back termination
xrterm in vcc vss rppd w=20e-6 l=3.58e-6

* reference base
* ref is the amplifier's replica of its own output level, so the signal base
* takes in with nothing in series and no plate on it. 200 ohm and 6 pF to vcc
* hold bn still against the pair's base-collector and miller capacitance, and
* drop only about 1 mV of base current.
xrref ref bn vss rppd w=4e-6 l=2.3e-6
xcbn bn vcc cap_cmim w=63e-6 l=63e-6

* input pair and gain stages, 5 ma each
* the input pair's noise sets the low range's sensitivity, so it keeps 8.7 ohm
* of degeneration (wdeg 23 um) and nx=5, whose smaller base resistance takes
* 9% off the input noise at the hot corner. 900 fF across the degeneration
* (wcdeg 24.5 um) wins back the bandwidth that its larger input costs.
xin in bn l1p l1n vcc vss vt gl_cml wdeg=23e-6 nx=5 wcdeg=24.5e-6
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
* peak of ft. Its self-heating takes 1.1 db off the gain below 10 mhz at the
* fast corner, which the gain stages' degeneration leaves room for.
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

* offset loop
* it corrects the reference through trim, the amplifier's replica base, rather
* than at bn, because bn sits only 60 mV below vcc in the low range, where no
* current source can feed it
xocl outp outn trim vcc vss vn gl_ocl

* bias
xbias vcc vss irefl pd vt vn gl_lbias

* supply decoupling, two damped units as in gl_core
xcd1 vcc vd1 cap_cmim w=49.8e-6 l=86.9e-6
xrd1 vd1 vss vss rsil w=6e-6 l=9e-6
xcd2 vcc vd2 cap_cmim w=49.8e-6 l=86.9e-6
xrd2 vd2 vss vss rsil w=6e-6 l=9e-6

* metal5 bottom plates of the mim capacitors, until the core is drawn
* 7.136 aF/um2 of area and 27.5 aF/um of edge, the typical metal5-to-substrate
* values of the kit's magic extraction rules. Plates on vss carry nothing.
cbpccd vcc vss 9.72f
cbpcbn vcc vss 35.26f
cbpcd1 vd1 vss 38.40f
cbpcd2 vd2 vss 38.40f

* estimated wiring, until the core is drawn
cwin in vss 20f
cwoutp outp vss 30f
cwoutn outn vss 30f
cwfp fp vss 10f
cwfn fn vss 10f
.ends gl_limiter
