krimo noise: input-referred noise of the first integrator with its resistors, 20 Hz to 20 kHz, from .noise

* supplies and bias
vavdd avdd 0 {vdd}
vvss vss 0 0
vvref vref 0 {vref}
iib ib 0 dc 10u
xrcm1 vref vcm vss rppd w=1e-6 l=972.8e-6 m=1 b=0
xrcm2 vcm vss vss rppd w=1e-6 l=972.8e-6 m=1 b=0

* drivers at their average level through their on-resistance
vmid mid 0 {vref/2}
rfbp mid fbp 25
rfbn mid fbn 25
rfbpb mid fbpb 25
rfbnb mid fbnb 25

* differential input u through 10 ohm per side
* A DC servo adds LPF(op - on) to u at the same node, so it holds the operating point and
* divides out of the input-referred noise. Its resistor is noiseless and E sources make no noise.
vu u 0 dc 0 ac 1
eerror error 0 op on 1
rservo error servo 1meg noisy=0
cservo servo 0 1u
esp inpd mid poly(2) u 0 servo 0 0 0.5 1
esn innd mid poly(2) u 0 servo 0 0 -0.5 -1
rinp inpd inp 10
rinn innd inn 10

* enabled, out of reset, trim code 4
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrst rst33 0 0
ven en33 0 {vdd}

xint1 inp inn fbp fbn fbpb fbnb op on op on cmo cmo vcm ib trim2 trim1 trim0 rst33 en33 avdd vss krimo_int1

* next stage: R12 of int2 into its virtual ground, estimated wire
xr12p op mid vss rppd w=1e-6 l=478.5e-6 m=1 b=0
xr12n on mid vss rppd w=1e-6 l=478.5e-6 m=1 b=0
cwirep op 0 0.2p
cwiren on 0 0.2p

* kit checks, apart from the circuit: a lone 20 k rppd and a lone enable switch
vkit kit 0 dc 1.25 ac 0
xrkit kit rnode vss rppd w=1e-6 l=77.57e-6 m=1 b=0
rrnode rnode 0 1e15 noisy=0
vgate gate 0 {vdd}
xmkit kit gate mnode vss sg13_hv_nmos w=13u l=0.45u ng=1 m=1
rmnode mnode 0 1e15 noisy=0
xrdc kit rdc vss rppd w=1e-6 l=77.57e-6 m=1 b=0
vrdc rdc 0 0
ikit dtest 0 dc 10u
xmdc kit gate dtest vss sg13_hv_nmos w=13u l=0.45u ng=1 m=1
rref kit rrefnode 20k
rrrefnode rrefnode 0 1e15 noisy=0

* start the operating point search near the working point
.nodeset v(op)=1.25 v(on)=1.25 v(servo)=0 v(cmo)=1.0 v(ib)=2.0
.nodeset v(xint1.vgp)=1.25 v(xint1.vgn)=1.25 v(xint1.s1p)=0.85 v(xint1.s1n)=0.85 v(xint1.tail)=2.0

.control
op
let r_ohm = 1.25/abs(i(vrdc))
let ron_ohm = (v(kit) - v(dtest))/10u
set r_value = "$&r_ohm"
set ron_value = "$&ron_ohm"

* kit checks at 1 kHz, each against a plain resistor of the same value
noise v(rnode) vkit dec 1 1k 1k
set r_density = "$&onoise_spectrum"
noise v(mnode) vkit dec 1 1k 1k
set sw_density = "$&onoise_spectrum"
alter rref resistance = $r_value
noise v(rrefnode) vkit dec 1 1k 1k
set r_expect = "$&onoise_spectrum"
alter rref resistance = $ron_value
noise v(rrefnode) vkit dec 1 1k 1k
set sw_expect = "$&onoise_spectrum"
let r_nv = $r_density*1e9
let r_ratio = $r_density/$r_expect
let sw_ratio = $sw_density/$sw_expect
set r_good = "$&r_ratio"
set sw_good = "$&sw_ratio"
echo "20 k rppd: $r_value ohm, $&r_nv nV/rtHz, $&r_ratio of 4kTR"
echo "enable switch: Ron $ron_value ohm, $&sw_ratio of 4kTRon"

* the circuit
noise v(op,on) vu dec 50 20 20k
let in_total = inoise_total

* A kit check that fails voids the figure, so it reads 1000.
if (abs($r_good - 1) < 0.05) & (abs($sw_good - 1) < 0.25) & (in_total > 0)
  let in_uvrms = in_total*1e6
else
  let in_uvrms = 1000
end
echo "in_uvrms = $&in_uvrms"
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
