* gielink-ladder receive path: the amplifier and its limiting stage
.include gielink.spice
.include gl_limiter.spice

.subckt gielink_rx in outp outn vcc vss iref irefl range pd
* the limiting stage's input termination is the amplifier's 50-ohm load, ref,
* the amplifier's replica of its own output level, is its reference, and its
* offset loop trims that replica
xamp in mid vcc vss iref range pd ref trim gielink
xlim mid ref trim outp outn vcc vss irefl pd gl_limiter
.ends gielink_rx
