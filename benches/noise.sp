gielink-ladder noise figure
.include ../ip/gielink.spice
.param vdd=2.5 iref=100u range_high=1

vcc vcc 0 {vdd}
iiref 0 iref dc {iref}
vrange rdrive 0 {range_high*vdd}
rrange rdrive range 1k

* 50 ohm source, its noise is the reference
vp1 p1 0 dc 0 ac 1
rp1 p1 in 50

* the load's own noise belongs to the next stage
rp2 vcc out 50 noisy=0

xdut in out vcc 0 iref range gielink

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out,vcc) vp1 lin 5 4e9 6e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
