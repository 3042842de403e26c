* gielink-ladder core: cells, bias, line capacitors and terminations
.include gl_cascode.spice
.include gl_bias.spice

.subckt gl_core b1 b2 b3 b4 bt c1 c2 c3 c4 ct vcc vss iref range

* gain cells, one instance each so every cell draws its own mismatch
x1 b1 c1 vb vcas vss gl_cascode
x2 b2 c2 vb vcas vss gl_cascode
x3 b3 c3 vb vcas vss gl_cascode
x4 b4 c4 vb vcas vss gl_cascode

xbias vcc vss iref range vb vcas gl_bias

* base line capacitors
* 90 ff: 200 ff per tap (l/z0^2) less 100 ff of cell input and 10 ff of wiring
xcb1 b1 vss cap_cmim w=7.69e-6 l=7.69e-6
xcb2 b2 vss cap_cmim w=7.69e-6 l=7.69e-6
xcb3 b3 vss cap_cmim w=7.69e-6 l=7.69e-6
xcb4 b4 vss cap_cmim w=7.69e-6 l=7.69e-6

* collector line capacitors
* 184 ff: 200 ff less 6 ff of cascode output and 10 ff of wiring
xcc1 c1 vss cap_cmim w=11.03e-6 l=11.03e-6
xcc2 c2 vss cap_cmim w=11.03e-6 l=11.03e-6
xcc3 c3 vss cap_cmim w=11.03e-6 l=11.03e-6
xcc4 c4 vss cap_cmim w=11.03e-6 l=11.03e-6

* terminations, 50 ohm at typical
* wide rppd for the 4.4 ma of dc in the back termination
xrtb bt vss vss rppd w=20e-6 l=3.58e-6
xrtc ct vcc vss rppd w=20e-6 l=3.58e-6

* supply decoupling
xcdec vcc vss cap_cmim w=40e-6 l=40e-6

* estimated wiring
cwb1 b1 vss 10f
cwb2 b2 vss 10f
cwb3 b3 vss 10f
cwb4 b4 vss 10f
cwc1 c1 vss 10f
cwc2 c2 vss 10f
cwc3 c3 vss 10f
cwc4 c4 vss 10f
cwbt bt vss 5f
cwct ct vss 5f
cwvb vb vss 20f
cwvcas vcas vss 20f
.ends gl_core
