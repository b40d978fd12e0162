krimo tune comparator: offset against the tune tap, decision time, disabled state and current

* 'timestep too small' stopped runs as the latch flipped, with reltol 1e-3 and with lsup in the enable path
.option reltol=1e-4
.param prior=-0.1
vss vss 0 0
vavdd avdd 0 {vdd}
vavdd_cmp avdd_cmp 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 {vref}
vcm cm 0 1.25

* en33, en33b and clk33 at AVDD through 1 k, about the output resistance of lsup. en rises at 20 ns and
* falls at 1.2 us. Strobe 1 (150 ns) sees the level plus prior, which sets the latch before strobe 2 (450 ns)
* sees the level under test.
ven en_source 0 pwl(0 0 20n 0 20.5n {vdd} 1200n {vdd} 1200.5n 0)
venb enb_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 1200n 0 1200.5n {vdd})
vclk clk_source 0 pulse(0 {vdd} 150n 0.5n 0.5n 62n 300n)
ren en_source en33 1k
renb enb_source en33b 1k
rclk clk_source clk33 1k

* tune tap with its wiring and the two idle flash comparators that share it
* The ladder is on from the start: its taps take about 1 us to settle, as they do in
* the macro before the SAR's first decision.
vladder_en ladder_en 0 {vdd}
xladder vref vss ladder_en t1 t2 t3 t4 t5 t6 t7 t8 krimo_ladder
xflash3 avdd vss vss en33b cm cm t4 t5 flash3_q flash3_qb krimo_cmp
xflash4 avdd vss vss en33b cm cm t5 t4 flash4_q flash4_qb krimo_cmp
xwt4 t4 vss cparasitic c=40f
xwt5 t5 vss cparasitic c=40f

* vrep: the replica at code 4, charged from a level source through 1 k
vlevel level_base 0 1.1875
vprior level level_base pwl(0 {prior} 220n {prior} 220.1n 0)
rlevel level vrep 1k
xrep vref vss vss vss avdd vss vss vrep krimo_rctune
xwvrep vrep vss cparasitic c=20f

xcmp avdd_cmp vss clk33 en33b vrep t4 tune33 tune33b krimo_cmpt
xdn avdd dvdd vss tune33 tune krimo_lsdn
xload tune_load tune dvdd vss sg13g2_buf_1
xwclk clk33 vss cparasitic c=10f

.include cmpt.inc

.control
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
