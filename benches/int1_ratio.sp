krimo int1 ratio: Rfb1/Rin of the first integrator, from the node voltages around its virtual grounds

* supplies and bias
vavdd avdd 0 {vdd}
vvss vss 0 0
vvref vref 0 {vref}
iib ib 0 dc 10u
xrcm1 vref vcm vss rppd w=1e-6 l=972.8e-6 m=1 b=0
xrcm2 vcm vss vss rppd w=1e-6 l=972.8e-6 m=1 b=0

* feedback legs held where the drivers leave them with outp high and outn low, 10 ohm each
vhigh high 0 {vref}
vlow low 0 0
rfbp high fbp 10
rfbnb high fbnb 10
rfbn low fbn 10
rfbpb low fbpb 10

* input from a servo that balances the legs' current: at DC it sets inp - inn = 2(op - on),
* so the OTA holds its virtual grounds near VCM
vmid mid 0 {vref/2}
eerror error 0 op on 1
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

xint1 inp inn fbp fbn fbpb fbnb op on op on cmo cmo vcm ib trim2 trim1 trim0 rst33 en33 avdd vss krimo_int1

* next stage: R12 of int2 into its virtual ground
xr12p op mid vss rppd w=1e-6 l=478.5e-6 m=1 b=0
xr12n on mid vss rppd w=1e-6 l=478.5e-6 m=1 b=0

.nodeset v(op)=1.25 v(on)=1.25 v(servo)=0 v(cmo)=1.0 v(ib)=2.0
.nodeset v(xint1.vgp)=1.25 v(xint1.vgn)=1.25 v(xint1.s1p)=0.85 v(xint1.s1n)=0.85 v(xint1.tail)=2.0

* Kirchhoff at each virtual ground gives Rfb1/Rin from these alone (legs of 2 Rfb1):
* vgp takes inp, fbn and fbpb, vgn takes inn, fbp and fbnb
.control
op
let inp_v = v(inp)
let inn_v = v(inn)
let fbp_v = v(fbp)
let fbn_v = v(fbn)
let fbpb_v = v(fbpb)
let fbnb_v = v(fbnb)
let vgp_v = v(xint1.vgp)
let vgn_v = v(xint1.vgn)
print inp_v inn_v fbp_v fbn_v fbpb_v fbnb_v vgp_v vgn_v
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
