krimo ota loop-gain measurement: known answer on an ideal loop

* Each half is T(s) = -500/((1 + s/(2 pi 100k))(1 + s/(2 pi 200meg))) through a 1k output
* resistance into a 1k load, so the break sees real loading. The common-mode loop is
* 100/((1 + s/(2 pi 1meg))(1 + s/(2 pi 20meg))).
.subckt half in out
e1 a 0 0 in 0.5
r1 a b 1k
c1 b 0 {1/(6.283185307*100e3*1e3)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1/(6.283185307*200e6*1e3)}
e3 e 0 d 0 1
ro e out 1k
.ends
xhp cp op half
xhn cn on half
rlp cp 0 1k
rln cn 0 1k
* the common-mode loop
e1c ca 0 0 cmi 200
r1c ca cb 1k
c1c cb 0 {1/(6.283185307*1e6*1e3)}
e2c cc 0 cb 0 1
r2c cc cd 1k
c2c cd 0 {1/(6.283185307*20e6*1e3)}
e3c ce 0 cd 0 1
roc ce cmo 1k
rlc cmi 0 1k

vinjp op cp dc 0 ac 0
vinjn on cn dc 0 ac 0 180
iinjp 0 op dc 0 ac 0
iinjn 0 on dc 0 ac 0 180
vinjc cmo cmi dc 0 ac 0
iinjc 0 cmo dc 0 ac 0

.include ../../benches/tian.inc
.end
