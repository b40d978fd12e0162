krimo flash thresholds: every comparator inside the quantizer, after a high and after a low decision

.include ../spice/krimo_quant.spice

* reltol 1e-4 as in the cmp_offset bench, where the latch's flip stopped runs at 1e-3
.option reltol=1e-4
vss vss 0 0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 {vref}

* Enabled from the start through 1 k, so the taps have settled in the operating point and the
* first strobe needs no wait. The strobe comes from thresholds.inc.
ven en_source 0 {vdd}
venb enb_source 0 0
ren en_source en33 1k
renb enb_source en33b 1k
xwclk clk33 vss cparasitic c=100f

* x2 from thresholds.inc through 1 k each side, as int2 drives it, with its wiring
xwx2p x2p vss cparasitic c=150f
xwx2n x2n vss cparasitic c=150f

xquant x2p x2n clk33 en33 en33b th0 th1 th2 th3 th4 th5 th6 th7 tap4 avdd dvdd vref vss krimo_quant

.control
set after_high = ( 7 6 5 4 3 2 1 0 )
set after_low = ( 0 1 2 3 4 5 6 7 )
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.include thresholds.inc
.end
