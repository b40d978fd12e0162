krimo ota gain measurement: a deck whose instance has no virtual grounds

vmid mid 0 1.25
eerror error swing op on 1
vswing swing 0 0
rservo error servo 1meg
cservo servo 0 1u
esp inp mid servo 0 1
esn inn mid servo 0 -1

.subckt ota inp inn op on mid
rinp inp vip 10k
rinn inn vin 10k
rgp vip mid 10k
rgn vin mid 10k
eop op mid vip vin -5000
eon on mid vip vin 5000
.ends
xamp inp inn op on mid ota

.control
set ota = xamp
.endc
.include ../../benches/ota_gain.inc
.end
