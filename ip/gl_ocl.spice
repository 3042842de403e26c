* gielink-ladder limiting stage: offset loop
.subckt gl_ocl sp sn c vcc vss vn

* low-pass of the output
* 2 x 1 mohm of rhigh into 10.8 pF across, a 7 khz pole, far below every other
* pole of the loop, so it alone sets the phase margin
xrfp sp fp vss rhigh w=0.5e-6 l=367.6e-6
xrfn sn fn vss rhigh w=0.5e-6 l=367.6e-6
xcf fp fn cap_cmim w=85e-6 l=85e-6
* metal5 bottom plate, 7.136 aF/um2 and 27.5 aF/um from the kit's magic
* extraction rules, until the stage is drawn
cbpcf fn vss 60.91f

* preamplifier
* mos inputs, because a bipolar pair's base current through 1 mohm would load
* the filter. 50 kohm loads drop 0.5 v, so that the transconductor's inputs
* sit low enough for its pair to stay saturated under the pmos diodes.
xmap ap fp as vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xman an fn as vss sg13_hv_nmos w=40e-6 l=2e-6 ng=4 as=7.6e-12 ad=7.6e-12 ps=41.5e-6 pd=41.5e-6
xral vcc ap vss rhigh w=0.5e-6 l=18.4e-6
xran vcc an vss rhigh w=0.5e-6 l=18.4e-6
* 0.6 pF across the loads, a 2.6 mhz pole, keeps their wideband noise out of
* the loop
xcap ap an cap_cmim w=20e-6 l=20e-6
cbpcap an vss 5.05f
* 20 ua, 1/15 of the driver's tail reference on vn
xmat as vn vss vss sg13_hv_nmos w=1.333e-6 l=0.5e-6 ng=1 as=0.45e-12 ad=0.45e-12 ps=3.3e-6 pd=3.3e-6

* transconductor
* a symmetrical ota, whose output swings +/-40 ua about zero into the replica's
* base near 0.9 v, where both its pmos and its nmos mirror keep their headroom.
* Its 40 ua tail is 2/15 of the driver's tail reference.
xmtp dp ap ts vss sg13_hv_nmos w=20e-6 l=1e-6 ng=2 as=5.3e-12 ad=5.3e-12 ps=31.06e-6 pd=31.06e-6
xmtn dn an ts vss sg13_hv_nmos w=20e-6 l=1e-6 ng=2 as=5.3e-12 ad=5.3e-12 ps=31.06e-6 pd=31.06e-6
xmtt ts vn vss vss sg13_hv_nmos w=2.667e-6 l=0.5e-6 ng=1 as=0.91e-12 ad=0.91e-12 ps=6.0e-6 pd=6.0e-6
xmdp dp dp vcc vcc sg13_hv_pmos w=8e-6 l=2e-6 ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
xmdn dn dn vcc vcc sg13_hv_pmos w=8e-6 l=2e-6 ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
xmop c dp vcc vcc sg13_hv_pmos w=8e-6 l=2e-6 ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
xmpm mm dn vcc vcc sg13_hv_pmos w=8e-6 l=2e-6 ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6
xmnm mm mm vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmon c mm vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
.ends gl_ocl
