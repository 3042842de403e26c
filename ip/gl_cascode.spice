.subckt gl_cascode b c vb vcas vss

* input coupling
* top plate on bi so that the bottom-plate substrate capacitance lands on the
* base line, where the line capacitor absorbs it
xcouple bi b cap_cmim w=40.5e-6 l=40.5e-6
* 20 kohm in two bars, copied by the bias block for its base-current
* compensation. Four times the first cut's 5 kohm, because the coupling corner
* sets the path's error after long runs of equal bits: with the pair's own
* input resistance across it the corner falls from 16 to about 6 MHz. The
* capacitor stays as drawn, since its bottom plate loads the base line.
xbiasa vb bm vss rppd w=1e-6 l=38.4e-6
xbiasb bm bi vss rppd w=1e-6 l=38.4e-6

* common-emitter quad
* four instances, because every instance draws a 10% area mismatch whatever its nx
xqa m bi ea vss npn13G2 Nx=4
xqb m bi eb vss npn13G2 Nx=4
xqc m bi ec vss npn13G2 Nx=4
xqd m bi ed vss npn13G2 Nx=4
* 42.6 ohm each sets gm_eff to 38 ms at 2.2 ma. rppd rather than rsil, because it
* follows the terminations over the res corner and has a small tempco
xdega ea vss vss rppd w=20e-6 l=3.01e-6
xdegb eb vss vss rppd w=20e-6 l=3.01e-6
xdegc ec vss vss rppd w=20e-6 l=3.01e-6
xdegd ed vss vss rppd w=20e-6 l=3.01e-6

* common-base device
* Nx=2 runs at 1.1 mA per emitter, near 90% of peak fT, and adds 5.6 fF to the
* collector tap
xqcb c cb m vss npn13G2 Nx=2

* cascode base
* 330 ohm isolates the four cells from one another on the shared vcas line
xisolate vcas cb vss rppd w=1e-6 l=1e-6
xdecouple cb vss cap_cmim w=18e-6 l=18e-6

.ends gl_cascode
