* gielink-ladder limiting stage: one cml gain stage
.subckt gl_cml ip in op on vcc vss vt

* loads
* 48 ohm at 5 ma keeps the limited swing near 0.24 v a side, so that the next
* pair's base-collector junction is never forward-biased by more than 0.3 v
xrlp vcc on vss rppd w=8e-6 l=1.208e-6
xrln vcc op vss rppd w=8e-6 l=1.208e-6

* pair
* 2 x nx=3 a side at 2.5 ma, 0.42 ma an emitter. More emitters than peak ft
* asks for, because the self-heating shelf below 30 mhz falls with the thermal
* resistance of the device, and it sets the low cut-off. Two instances a side,
* because every instance draws a 10% area mismatch whatever its nx.
xqpa on ip ep vss npn13G2 Nx=3
xqpb on ip ep vss npn13G2 Nx=3
xqna op in en vss npn13G2 Nx=3
xqnb op in en vss npn13G2 Nx=3

* capacitive degeneration
* 8.7 ohm across the emitters trades 2 db of gain at 1 ghz for a shallower
* thermal shelf. The 600 fF puts its zero near 30 ghz, sized for the slow
* corner, where the stage's own pole falls lowest.
xrdeg ep en vss rppd w=23e-6 l=0.5e-6
xcdeg ep en cap_cmim w=20e-6 l=20e-6

* miller cancellation
* 43 fF from each base to the opposite collector cancels most of the pair's
* base-collector capacitance, which the next stage sees multiplied by its gain
xcnp ip op cap_cmim w=5.35e-6 l=5.35e-6
xcnn in on cap_cmim w=5.35e-6 l=5.35e-6

* tails
* nx=5 over 800 ohm / 5 copies the reference's 0.5 ma an emitter in gl_lbias.
* The 0.4 v across the rppd holds the tail's vce under 1.45 v at 2.625 v.
xqtp ep vt tp vss npn13G2 Nx=5
xqtn en vt tn vss npn13G2 Nx=5
xrtp tp vss vss rppd w=10e-6 l=5.88e-6
xrtn tn vss vss rppd w=10e-6 l=5.88e-6

* estimated wiring, until the stage is drawn
cwp op vss 10f
cwn on vss 10f
.ends gl_cml
