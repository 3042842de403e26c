gielink-ladder prbs7 eye at 20 gb/s
.include ../ip/gielink.spice
.include prbs7_20g.inc
.param vdd=2.5 iref=100u range_high=1

* 40 mvpp at the matched input port, so the emf swings +/-40 mv
.param amp=0.04

vcc vcc 0 {vdd}
iiref 0 iref dc {iref}
vrange rdrive 0 {range_high*vdd}
rrange rdrive range 1k

xprbs p1 0 prbs7_20g
rp1 p1 in 50
rp2 vcc out 50

xdut in out vcc 0 iref range gielink

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(out)
tran 1p 21.1n 0 2p
linearize v(out) v(p1)
wrdata eye.txt v(out) v(p1)
.endc
.end
