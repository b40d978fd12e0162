krimo int2 rc: the second integrator's R12*C2 at a trim code, from x2's slopes under a step on x1

* supplies and bias
vavdd avdd 0 {vdd}
vvss vss 0 0
vvref vref 0 {vref}
iib ib 0 dc 10u
xrcm1 vref vcm vss rppd w=1e-6 l=972.8e-6 m=1 b=0
xrcm2 vcm vss vss rppd w=1e-6 l=972.8e-6 m=1 b=0

* trim code as the SAR leaves it, on the bank gates
.param code=4
vtrim2 trim2 0 {vdd*floor(code/4)}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
ven en33 0 {vdd}
vrst rst_source 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
rrst rst_source rst33 1k

* input feed-in and feedback legs at their average through the source and driver resistance
vmid mid 0 {vref/2}
rinp mid inp 10
rinn mid inn 10
rfbp mid fbp 25
rfbn mid fbn 25
rfbpb mid fbpb 25
rfbnb mid fbnb 25

* x1 as int1 drives it: +vstep from 0.6 us and -vstep from 1.6 us, whose two slopes of x2
* differ by 2*vstep/(R12*C2) with the OTA's offset taken out
.param vstep=0.2
vx1p x1ps 0 pwl(0 1.25 0.6u 1.25 0.602u {1.25 + vstep/2} 1.6u {1.25 + vstep/2} 1.602u {1.25 - vstep/2})
vx1n x1ns 0 pwl(0 1.25 0.6u 1.25 0.602u {1.25 - vstep/2} 1.6u {1.25 - vstep/2} 1.602u {1.25 + vstep/2})
rx1p x1ps x1p 10
rx1n x1ns x1n 10

xint2 inp inn fbp fbn fbpb fbnb x1p x1n x2p x2n x2p x2n cm2 cm2 vcm ib trim2 trim1 trim0 rst33 en33 avdd vss krimo_int2

* next stage: the quantizer's input filter with eight comparator inputs behind it, and wire
xqin x2p x2n xqp xqn vss krimo_qin
cquantp xqp 0 0.16p
cquantn xqn 0 0.16p
cwirep x2p 0 0.2p
cwiren x2n 0 0.2p

.nodeset v(x2p)=1.25 v(x2n)=1.25 v(cm2)=1.0 v(ib)=2.0
.nodeset v(xint2.vgp)=1.25 v(xint2.vgn)=1.25 v(xint2.s1p)=0.85 v(xint2.s1n)=0.85 v(xint2.tail)=2.0

.control
save v(x2p) v(x2n)
tran 1n 2.6u 0 4n
set wr_singlescale
set wr_vecnames
wrdata int2_rc.dat v(x2p) v(x2n)
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
