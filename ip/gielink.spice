* gielink-ladder top level
.include gl_core.spice
.include gl_coil.spice

.subckt gielink in out vcc vss iref range pd ref trim
.param lline=0.5n

* base line
xlb0 in b1 gl_coil l={lline/2}
xlb1 b1 b2 gl_coil l={lline}
xlb2 b2 b3 gl_coil l={lline}
xlb3 b3 b4 gl_coil l={lline}
xlb4 b4 bt gl_coil l={lline/2}

* collector line
xlc0 ct c1 gl_coil l={lline/2}
xlc1 c1 c2 gl_coil l={lline}
xlc2 c2 c3 gl_coil l={lline}
xlc3 c3 c4 gl_coil l={lline}
xlc4 c4 out gl_coil l={lline/2}

xcore b1 b2 b3 b4 bt c1 c2 c3 c4 ct vcc vss iref range pd ref trim gl_core
.ends gielink
