gielink-ladder s-parameters
.include ../ip/gielink.spice
.param vdd=2.5 iref=100u range_high=1

* supply, reference and range pin
vcc vcc 0 {vdd}
iiref 0 iref dc {iref}
vrange rdrive 0 {range_high*vdd}
rrange rdrive range 1k

* port 1 from 50 ohm
vp1 p1 0 dc 0 ac 1
rp1 p1 in 50

* port 2, 50 ohm load returned to vcc
vp2 p2 vcc dc 0 ac 0
rp2 p2 out 50

xdut in out vcc 0 iref range gielink

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p1) v(in) v(p2) v(out)
ac dec 40 1e8 6e10
wrdata sparams_drive1.txt v(p1) v(in) v(p2) v(out)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 40 1e8 6e10
wrdata sparams_drive2.txt v(p1) v(in) v(p2) v(out)
.endc
.end
