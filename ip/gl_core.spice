* gielink-ladder core: cells, bias, line capacitors and terminations
.include gl_cascode.spice
.include gl_bias.spice

.subckt gl_core b1 b2 b3 b4 bt c1 c2 c3 c4 ct vcc vss iref range pd ref trim

* gain cells, one instance each so every cell draws its own mismatch
x1 b1 c1 vb vcas vss gl_cascode
x2 b2 c2 vb vcas vss gl_cascode
x3 b3 c3 vb vcas vss gl_cascode
x4 b4 c4 vb vcas vss gl_cascode

xbias vcc vss iref range pd vb vcas gl_bias

* reference for the limiting stage
* a fifth cell on the same vb and vcas, its input on vss, so that its four
* devices draw their own mismatch and it follows a range edge or a wake-up
* exactly as the cells do. Its 100 ohm is the collector line's 25 ohm (back
* termination and load) scaled by four, drawn as half of one termination bar.
xrep vss ref trim vcas vss gl_cascode
* 410 ohm at typical (372 to 447 ohm over the res corners, by the kit's model),
* through which the limiting stage's offset loop moves the replica's base with
* up to +/-40 uA, which moves ref by about -28 to +36 mV in the high range and
* +/-20 mV in the low one at typical. trim sits near vb, where a current can be
* fed both ways; the current returns through vb, which it moves as well.
xrtrim vb trim vss rppd w=2e-6 l=2.9e-6
xrref vcc ref vss rppd w=10e-6 l=3.58e-6
* 2 pF with its bottom plate on vcc, so ref follows vcc as the output does
xcref ref vcc cap_cmim w=36.4e-6 l=36.4e-6

* vcas share of the collector line's dc level
* fed from the back-termination node rather than vcc, so vcas follows both the
* supply and the line's 25 ohm drop. The cascode vce then grows less at 2.625 v
* and in the low range, and the range switch needs no vcas leg of its own.
xrshare ct vcas vss rppd w=2e-6 l=24.3e-6

* base line capacitors
* 46 ff: 200 ff per tap (l/z0^2) less 99 ff of cell input and 54 ff of drawn
* wiring, most of it the coupling capacitor's bottom plate, the cell's base node
* and the tab over the vss plane
xcb1 b1 vss cap_cmim w=5.5e-6 l=5.5e-6
xcb2 b2 vss cap_cmim w=5.5e-6 l=5.5e-6
xcb3 b3 vss cap_cmim w=5.5e-6 l=5.5e-6
xcb4 b4 vss cap_cmim w=5.5e-6 l=5.5e-6

* collector line capacitors
* 150 ff: 200 ff less 6 ff of cascode output and 44 ff of drawn wiring, most of it
* the riser past the decoupling row, over the vss plane
* returned to vcc, the rail of the line's terminations and load, so the line's
* shunt current closes through the vcc bus and the local decoupling rather than
* through the vss plane that the cells and the base line share
xcc1 c1 vcc cap_cmim w=9.955e-6 l=9.955e-6
xcc2 c2 vcc cap_cmim w=9.955e-6 l=9.955e-6
xcc3 c3 vcc cap_cmim w=9.955e-6 l=9.955e-6
xcc4 c4 vcc cap_cmim w=9.955e-6 l=9.955e-6

* terminations, 50 ohm at typical
* wide rppd for the 4.4 ma of dc in the back termination
xrtb bt vss vss rppd w=20e-6 l=3.58e-6
xrtc ct vcc vss rppd w=20e-6 l=3.58e-6

* supply decoupling, one damped unit beside each cell
* each plate is 49.8 by 86.9 um, 6.50 pf, to fit its cell's column
* 4 x 6.5 pf with 12 ohm each gives 26 pf and 3 ohm against the 0.2 nh loop of the
* supply grid (sqrt(l/c) = 2.8 ohm), so the loop resonance near 2.2 ghz stays flat
xcd1 vcc vd1 cap_cmim w=49.8e-6 l=86.9e-6
xrd1 vd1 vss vss rsil w=6e-6 l=9e-6
xcd2 vcc vd2 cap_cmim w=49.8e-6 l=86.9e-6
xrd2 vd2 vss vss rsil w=6e-6 l=9e-6
xcd3 vcc vd3 cap_cmim w=49.8e-6 l=86.9e-6
xrd3 vd3 vss vss rsil w=6e-6 l=9e-6
xcd4 vcc vd4 cap_cmim w=49.8e-6 l=86.9e-6
xrd4 vd4 vss vss rsil w=6e-6 l=9e-6

.ends gl_core
