* gielink-ladder limiting stage: one cml gain stage
.subckt gl_cml ip in op on vcc vss vt wdeg=15e-6 nx=3 wcdeg=20e-6

* loads
* 48 ohm at 5 ma keeps the limited swing near 0.24 v a side, so that the next
* pair's base-collector junction is never forward-biased by more than 0.3 v
xrlp vcc on vss rppd w=8e-6 l=1.208e-6
xrln vcc op vss rppd w=8e-6 l=1.208e-6

* pair
* 2 x nx=3 a side at 2.5 ma in the gain stages, 0.42 ma an emitter. More
* emitters than peak ft asks for, because the self-heating shelf below 30 mhz
* falls with the thermal resistance of the device, and it sets the low
* cut-off. Two instances a side, because every instance draws a 10% area
* mismatch whatever its nx.
xqpa on ip ep vss npn13G2 Nx={nx}
xqpb on ip ep vss npn13G2 Nx={nx}
xqna op in en vss npn13G2 Nx={nx}
xqnb op in en vss npn13G2 Nx={nx}

* capacitive degeneration
* 13 ohm (wdeg 15 um) across the emitters trades 3 db of gain at 1 ghz for a
* shallower thermal shelf: the pairs' self-heating took 1.8 db off the gain
* below 10 mhz at the fast corner with 8.7 ohm. 600 fF (wcdeg 20 um) puts its
* zero near 20 ghz, which also lifts the slow corner's bandwidth.
xrdeg ep en vss rppd w={wdeg} l=0.5e-6
xcdeg ep en cap_cmim w={wcdeg} l={wcdeg}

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

* metal5 bottom plates of the mim capacitors, until the stage is drawn
* 7.136 aF/um2 of area and 27.5 aF/um of edge, the typical metal5-to-substrate
* values of the kit's magic extraction rules
cbpdeg en vss {7.136e-6*wcdeg*wcdeg + 2.75e-11*4*wcdeg}
cbpnp op vss 0.79f
cbpnn on vss 0.79f

* estimated wiring, until the stage is drawn
cwp op vss 10f
cwn on vss 10f
.ends gl_cml
