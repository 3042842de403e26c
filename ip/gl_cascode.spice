.subckt gl_cascode b c vb vcas vss

* input coupling
* 2.47 pF rather than 2 pF because the pair's input resistance (about 20 kohm)
* shunts the 5 kohm bias resistor, and the corner must stay at 16 MHz (9.8 ns)
* top plate on bi so that the bottom-plate substrate capacitance lands on the
* base line, where the line capacitor absorbs it
xcouple bi b cap_cmim w=40.5e-6 l=40.5e-6
* 5.0 kohm, copied by the bias block for its base-current compensation
xbias vb bi vss rppd w=2e-6 l=38.4e-6

* common-emitter pair
* two instances so that each draws its own area mismatch
xqa m bi ea vss npn13G2 Nx=8
xqb m bi eb vss npn13G2 Nx=8
* 21.3 ohm each, sets gm_eff to 38 mS at 2.2 mA and 15.6 mS at 0.55 mA
xdega ea vss vss rsil w=3e-6 l=7.9e-6
xdegb eb vss vss rsil w=3e-6 l=7.9e-6

* common-base device
* Nx=2 runs at 1.1 mA per emitter, near 90% of peak fT, and adds 5.6 fF to the
* collector tap
xqc c cb m vss npn13G2 Nx=2

* cascode base
* 330 ohm isolates the four cells from one another on the shared vcas line
xisolate vcas cb vss rppd w=1e-6 l=1e-6
xdecouple cb vss cap_cmim w=18e-6 l=18e-6

.ends gl_cascode
