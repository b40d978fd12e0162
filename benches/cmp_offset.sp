krimo flash comparators: offset at the innermost and outermost thresholds, inside the quantizer

.include ../spice/krimo_quant.spice

* 'timestep too small' stopped runs as the latch flipped, with reltol 1e-3 and with lsup in the enable path
.option reltol=1e-4
.param prior=-0.1
vss vss 0 0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 {vref}

* en33, en33b and clk33 at AVDD through 1 k, about the output resistance of lsup. en rises at 20 ns.
* Strobe 1 (1150 ns) sees x2 at the level plus prior, which sets the latch before strobe 2 (1450 ns)
* sees the level under test. The first strobe waits about 1 us for the ladder's taps to settle.
ven en_source 0 pwl(0 0 20n 0 20.5n {vdd})
venb enb_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vclk clk_source 0 pulse(0 {vdd} 1150n 0.5n 0.5n 62n 300n)
ren en_source en33 1k
renb enb_source en33b 1k
rclk clk_source clk33 1k
xwclk clk33 vss cparasitic c=100f

* x2 = 2 h about VCM through 1 k each side, as int2 drives it, with its wiring
vcm cm 0 1.25
vhalf_p x2p_base cm 0.0625
vhalf_n cm x2n_source 0.0625
vprior x2p_source x2p_base pwl(0 {prior} 1220n {prior} 1220.1n 0)
rx2p x2p_source x2p 1k
rx2n x2n_source x2n 1k
xwx2p x2p vss cparasitic c=150f
xwx2n x2n vss cparasitic c=150f

xquant x2p x2n clk33 en33 en33b th0 th1 th2 th3 th4 th5 th6 th7 tap4 avdd dvdd vref vss krimo_quant

.include cmp_offset.inc

.control
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
