* gielink-ladder limiting stage: offset loop
.subckt gl_ocl sp sn cp cn vcc vss vt

* low-pass of the output
* 2 x 1 mohm of rhigh into 10.8 pF across, a 7 khz pole. With a loop gain of
* about 11 the loop crosses unity near 70 khz, a decade below the reference
* corner, so a single pole sets the phase margin.
xrfp sp fp vss rhigh w=0.5e-6 l=367.6e-6
xrfn sn fn vss rhigh w=0.5e-6 l=367.6e-6
xcf fp fn cap_cmim w=85e-6 l=85e-6

* transconductor
* mos inputs, because a bipolar pair's base current through 1 mohm would load
* the filter. Its own offset is divided by the whole forward gain.
* the drains sink into the input pair's bases through the 20 kohm of the dc
* reference, so 3.4 ua a side is enough and drops only 70 mv there
xmp cp fp ts vss sg13_hv_nmos w=20e-6 l=2e-6 ng=2 as=5.3e-12 ad=5.3e-12 ps=31.06e-6 pd=31.06e-6
xmn cn fn ts vss sg13_hv_nmos w=20e-6 l=2e-6 ng=2 as=5.3e-12 ad=5.3e-12 ps=31.06e-6 pd=31.06e-6
xqt ts vt te vss npn13G2 Nx=1
xrt te vss vss rhigh w=0.5e-6 l=29.4e-6
.ends gl_ocl
