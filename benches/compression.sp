gielink-ladder output compression at 2 ghz
.include ../ip/gielink.spice
.param vdd=2.5 iref=100u range_high=1

vcc vcc 0 {vdd}
iiref 0 iref dc {iref}
vrange rdrive 0 {range_high*vdd}
rrange rdrive range 1k

vp1 p1 0 dc 0 sin(0 0.0356 2e9)
rp1 p1 in 50
rp2 vcc out 50

xdut in out vcc 0 iref range gielink

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(out)

* available input power -25 dbm for the small-signal gain, then -13 to -1 dbm
* in 2 db steps, which brackets the compression point at every corner
* each level settles three coupling time constants (30 ns) before the last 10 ns are kept
alter @vp1[sin] = [ 0 0.0356 2e9 ]
tran 10p 40n 0 10p
linearize v(p1) v(out)
wrdata compression_00.txt v(p1) v(out)

alter @vp1[sin] = [ 0 0.1416 2e9 ]
tran 10p 40n 0 10p
linearize v(p1) v(out)
wrdata compression_01.txt v(p1) v(out)

alter @vp1[sin] = [ 0 0.1783 2e9 ]
tran 10p 40n 0 10p
linearize v(p1) v(out)
wrdata compression_02.txt v(p1) v(out)

alter @vp1[sin] = [ 0 0.2244 2e9 ]
tran 10p 40n 0 10p
linearize v(p1) v(out)
wrdata compression_03.txt v(p1) v(out)

alter @vp1[sin] = [ 0 0.2825 2e9 ]
tran 10p 40n 0 10p
linearize v(p1) v(out)
wrdata compression_04.txt v(p1) v(out)

alter @vp1[sin] = [ 0 0.3557 2e9 ]
tran 10p 40n 0 10p
linearize v(p1) v(out)
wrdata compression_05.txt v(p1) v(out)

alter @vp1[sin] = [ 0 0.4477 2e9 ]
tran 10p 40n 0 10p
linearize v(p1) v(out)
wrdata compression_06.txt v(p1) v(out)

alter @vp1[sin] = [ 0 0.5637 2e9 ]
tran 10p 40n 0 10p
linearize v(p1) v(out)
wrdata compression_07.txt v(p1) v(out)
.endc
.end
