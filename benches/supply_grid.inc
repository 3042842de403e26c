* supply-grid model of the ip
* the bench source drives node supply; the amplifier's own rails are vcc and vss,
* and every port, the load, iref and range return to them
lgridvcc supply vcc 100p
lgridvss vss 0 100p
