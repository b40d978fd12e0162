krimo RC tune replica: tracking of Rrep*Crep against Rin*C1 at every code, and vrep against the tune tap

vss vss 0 0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 {vref}

* sequence as the SAR drives it, one block of 12 clocks (750 ns) per code, codes 0 to 7 in turn:
* dis for 2 clocks, chg for 8, one clock of hold, then clk_t for one clock. The trim bits change
* with dis. Logic levels at DVDD go through kit buffers and lsup, as in the macro.
vdis dis_source 0 pulse(0 {dvdd} 250n 0.1n 0.1n 124.9n 750n)
vchg chg_source 0 pulse(0 {dvdd} 375n 0.1n 0.1n 499.9n 750n)
vclk clk_source 0 pulse(0 {dvdd} 937.5n 0.1n 0.1n 62.4n 750n)
vtrim0 trim0_source 0 pulse(0 {dvdd} 1000n 0.1n 0.1n 749.9n 1500n)
vtrim1 trim1_source 0 pulse(0 {dvdd} 1750n 0.1n 0.1n 1499.9n 3000n)
vtrim2 trim2_source 0 pulse(0 {dvdd} 3250n 0.1n 0.1n 2999.9n 6000n)
xbdis dis dis_drive dvdd vss sg13g2_buf_1
xbchg chg chg_drive dvdd vss sg13g2_buf_1
xbclk clk_t clk_drive dvdd vss sg13g2_buf_1
xbt0 trim0 trim0_drive dvdd vss sg13g2_buf_1
xbt1 trim1 trim1_drive dvdd vss sg13g2_buf_1
xbt2 trim2 trim2_drive dvdd vss sg13g2_buf_1
rdis dis_source dis_drive 100
rchg chg_source chg_drive 100
rclk clk_source clk_drive 100
rt0 trim0_source trim0_drive 100
rt1 trim1_source trim1_drive 100
rt2 trim2_source trim2_drive 100
xupdis dvdd avdd vss dis dis33 dis33b krimo_lsup
xupchg dvdd avdd vss chg chg33 chg33b krimo_lsup
xupclk dvdd avdd vss clk_t clkt33 clkt33b krimo_lsup
xupt0 dvdd avdd vss trim0 trim33_0 trim33b_0 krimo_lsup
xupt1 dvdd avdd vss trim1 trim33_1 trim33b_1 krimo_lsup
xupt2 dvdd avdd vss trim2 trim33_2 trim33b_2 krimo_lsup

* replica, the tune tap and the tune comparator, which loads vrep with its sampling cap
xrep vref vss chg33 dis33 trim33_2 trim33_1 trim33_0 vrep krimo_rctune
ven en_source 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
ren en_source en33b 1k
ren33 avdd en33 1k
xladder vref vss en33 t1 t2 t3 t4 t5 t6 t7 t8 krimo_ladder
xcmp avdd vss clkt33 en33b vrep t4 tune33 tune33b krimo_cmpt
xdn avdd dvdd vss tune33 tune krimo_lsdn
xload tune_load tune dvdd vss sg13g2_buf_1
xwvrep vrep vss cparasitic c=20f
xwt4 t4 vss cparasitic c=40f
xwclk clkt33 vss cparasitic c=10f

* first-integrator equivalent: one Rin leg and one C1 bank with the sizes of krimo_int1, its
* enable switch on. vg is held at VCM as the OTA holds the virtual ground, so the junctions there
* carry no signal: Rin is read at DC and C1 from the plate that the OTA output drives.
vin in 0 1.26
vvg vg 0 1.24
vcp cp 0 dc 1.25 ac 1
xri1 in ri_1 vss rppd w=1e-6 l=9.373e-6 b=0 m=1
xri2 ri_1 ri_2 vss rppd w=1e-6 l=9.373e-6 b=0 m=1
xri3 ri_2 ri_3 vss rppd w=1e-6 l=9.373e-6 b=0 m=1
xri4 ri_3 ri_4 vss rppd w=1e-6 l=9.373e-6 b=0 m=1
xri5 ri_4 ri_5 vss rppd w=1e-6 l=9.373e-6 b=0 m=1
xri6 ri_5 ri_6 vss rppd w=1e-6 l=9.373e-6 b=0 m=1
xri7 ri_6 ri_7 vss rppd w=1e-6 l=9.373e-6 b=0 m=1
xri8 ri_7 ri_8 vss rppd w=1e-6 l=9.373e-6 b=0 m=1
xmen ri_8 en33 vg vss sg13_hv_nmos w=13u l=0.45u ng=1 m=1
xcf vg cp cap_cmim w=34.45e-6 l=34.45e-6 m=10
xcb0 cb0 cp cap_cmim w=34.45e-6 l=34.45e-6 m=1
xcb1 cb1 cp cap_cmim w=34.45e-6 l=34.45e-6 m=2
xcb2 cb2 cp cap_cmim w=34.45e-6 l=34.45e-6 m=4
xmt0 cb0 g0 vg vss sg13_hv_nmos w=5u l=0.45u ng=1 m=1
xmt1 cb1 g1 vg vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xmt2 cb2 g2 vg vss sg13_hv_nmos w=20u l=0.45u ng=1 m=1
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0

.include rctune.inc

.control
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
