* lumped line coil
.subckt gl_coil a b l=0.5n
* series loss sets q = 15 at 10 ghz
lcoil a m {l}
rloss m b {2*3.14159265*10e9*l/15}
.ends gl_coil
