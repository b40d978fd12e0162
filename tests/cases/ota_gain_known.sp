krimo ota gain measurement: known answer, the positive output side clipping first

* The OTA's differential output is 2 tanh(u/2) for u = -1e4 (vgp - vgn) above zero and
* 2.5 tanh(u/2.5) below: 80 dB at zero, and the gain halves where tanh^2 = 1/2, at op - on =
* 1.4142 and -1.7678 V. The servo is the ota benches' own at DC.
.param positive=2 negative=2.5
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
bout d 0 v = -1e4*(v(vgp) - v(vgn)) > 0 ? {positive}*tanh(-1e4*(v(vgp) - v(vgn))/{positive}) : {negative}*tanh(-1e4*(v(vgp) - v(vgn))/{negative})
eop op mid d 0 0.5
eon on mid d 0 -0.5
.ends
xamp inp inn op on mid ota

.control
set ota = xamp
.endc
.include ../../benches/ota_gain.inc
.end
