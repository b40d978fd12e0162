krimo ota gain measurement: an OTA whose gain never halves within the sweep

vmid mid 0 1.25
eerror error swing op on 1
vswing swing 0 0
rservo error servo 1meg
cservo servo 0 1u
esp inp mid servo 0 1
esn inn mid servo 0 -1

.subckt ota inp inn op on mid
rinp inp vgp 10k
rinn inn vgn 10k
rgp vgp mid 10k
rgn vgn mid 10k
eop op mid vgp vgn -5000
eon on mid vgp vgn 5000
.ends
xamp inp inn op on mid ota

.control
set ota = xamp
.endc
.include ../../benches/ota_gain.inc
.end
