krimo ota1: loop gain of the first integrator, differential and common mode, by Tian's method

* supplies and bias
vavdd avdd 0 {vdd}
vvss vss 0 0
vvref vref 0 {vref}
iib ib 0 dc 10u
xrcm1 vref vcm vss rppd w=1e-6 l=972.8e-6 m=1 b=0
xrcm2 vcm vss vss rppd w=1e-6 l=972.8e-6 m=1 b=0

* AC grounds: driver outputs at their average
vmid mid 0 {vref/2}
rfbp mid fbp 25
rfbn mid fbn 25
rfbpb mid fbpb 25
rfbnb mid fbnb 25

* inputs at VCM through 10 ohm, plus a DC servo that holds op - on near -vswing (zero but in
* the gain sweep). The servo's 1 s time constant keeps it out of the loop above a few Hz.
eerror error swing op on 1
vswing swing 0 0
rservo error servo 1meg
cservo servo 0 1u
esp inpd mid servo 0 1
esn innd mid servo 0 -1
rinp inpd inp 10
rinn innd inn 10

* enabled, out of reset, trim code 4
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrst rst33 0 0
ven en33 0 {vdd}

xint1 inp inn fbp fbn fbpb fbnb op on cp cn cmo cmi vcm ib trim2 trim1 trim0 rst33 en33 avdd vss krimo_int1

* next stage: R12 of int2 into its virtual ground, estimated wire
xr12p op x2gp vss rppd w=1e-6 l=478.5e-6 m=1 b=0
xr12n on x2gn vss rppd w=1e-6 l=478.5e-6 m=1 b=0
vx2gp x2gp mid 0
vx2gn x2gn mid 0
cwirep op 0 0.2p
cwiren on 0 0.2p

* loop breaks: op to cp and on to cn (driven differentially), cmo to cmi
vinjp op cp dc 0 ac 0
vinjn on cn dc 0 ac 0 180
iinjp 0 op dc 0 ac 0
iinjn 0 on dc 0 ac 0 180
vinjc cmo cmi dc 0 ac 0
iinjc 0 cmo dc 0 ac 0

* start the operating point search near the working point
.nodeset v(op)=1.25 v(on)=1.25 v(cp)=1.25 v(cn)=1.25 v(servo)=0 v(cmo)=1.0 v(ib)=2.0
.nodeset v(xint1.vgp)=1.25 v(xint1.vgn)=1.25 v(xint1.s1p)=0.85 v(xint1.s1n)=0.85 v(xint1.tail)=2.0

.include tian.inc

.control
set ota = xint1
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.include ota_gain.inc
.end
