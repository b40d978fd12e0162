krimo tune: the SAR's code, then the first integrator's own Rin*C1 at that code

.include ../spice/krimo_logic.spice

* The tune comparator's decision stopped one run at slow_cold with 'timestep too small' at the
* configuration's reltol of 1e-3; this short bench runs at 1e-4.
.option reltol=1e-4

vss vss 0 0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 {vref}

* en rises at 200 ns, so the hold runs from about 0.33 us and run starts near 3.33 us
ven en_source 0 pwl(0 0 200n 0 202n {dvdd})
ren en_source en 100
vclk clk_source 0 pulse(0 {dvdd} 20n 1n 1n 30.25n 62.5n)
rclk clk_source clk 50

* logic with the flash comparators' outputs held low
xlogic clk en tune vss vss vss vss vss vss vss vss trim0 trim1 trim2 chg dis clk_t en_a rst clk_q
+ pwm_p pwm_n pwm_pb pwm_nb dvdd vss krimo_logic
cpwm_p pwm_p vss 5f
cpwm_n pwm_n vss 5f
cpwm_pb pwm_pb vss 5f
cpwm_nb pwm_nb vss 5f
cclk_q clk_q vss 5f

* logic to AVDD, as in the macro
xupen dvdd avdd vss en_a en33 en33b krimo_lsup
xuprst dvdd avdd vss rst rst33 rst33b krimo_lsup
xupchg dvdd avdd vss chg chg33 chg33b krimo_lsup
xupdis dvdd avdd vss dis dis33 dis33b krimo_lsup
xupclkt dvdd avdd vss clk_t clkt33 clkt33b krimo_lsup
xuptrim0 dvdd avdd vss trim0 trim33_0 trim33b_0 krimo_lsup
xuptrim1 dvdd avdd vss trim1 trim33_1 trim33b_1 krimo_lsup
xuptrim2 dvdd avdd vss trim2 trim33_2 trim33b_2 krimo_lsup

* replica, ladder and tune comparator
xrctune vref vss chg33 dis33 trim33_2 trim33_1 trim33_0 vrep krimo_rctune
xladder vref vss en33 t1 t2 t3 tap4 t5 t6 t7 t8 krimo_ladder
xcmpt avdd vss clkt33 en33b vrep tap4 tune33 tune33b krimo_cmpt
xdntune avdd dvdd vss tune33 tune krimo_lsdn
xwvrep vrep vss cparasitic c=20f
xwtap4 tap4 vss cparasitic c=40f

* bias and the first integrator with its trim from the SAR
xbias avdd vss en33 en33b ib1 ib2 vcm vref krimo_bias
vib2 ib2 vib2_load 0
xib2 vib2_load vib2_load avdd avdd sg13_hv_pmos w=10u l=1u ng=1 m=1
xint1 inp inn fb fb fb fb x1p x1n x1p x1n cm1 cm1 vcm ib1
+ trim33_2 trim33_1 trim33_0 rst33 en33 avdd vss krimo_int1
xr12p x1p vcm vss rppd w=1e-6 l=478.5e-6 m=1 b=0
xr12n x1n vcm vss rppd w=1e-6 l=478.5e-6 m=1 b=0

* The feedback legs all sit at VCM, so they carry no differential current. A step
* of +vstep from 3.6 us and of -vstep from 4.6 us gives two slopes of x1 whose
* difference is 2*vstep/(Rin*C1) with the OTA's offset taken out.
.param vstep=0.2
vfb fbs 0 {vref/2}
rfb fbs fb 10
vinp inps 0 pwl(0 1.25 3.6u 1.25 3.602u {1.25 + vstep/2} 4.6u {1.25 + vstep/2} 4.602u {1.25 - vstep/2})
vinn inns 0 pwl(0 1.25 3.6u 1.25 3.602u {1.25 - vstep/2} 4.6u {1.25 - vstep/2} 4.602u {1.25 + vstep/2})
rinp inps inp 10
rinn inns inn 10

.control
save v(x1p) v(x1n) v(avdd) v(rst33) v(clkt33) v(trim33_2) v(trim33_1) v(trim33_0) v(vrep) v(tap4)
tran 1n 5.6u 0 4n
set wr_singlescale
set wr_vecnames
wrdata tune.dat v(x1p) v(x1n) v(avdd) v(rst33) v(clkt33) v(trim33_2) v(trim33_1) v(trim33_0)
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
