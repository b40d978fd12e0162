Krimo whole macro: DC transfer at -1, 0 and +1 V in one run from power-on

.include ../spice/krimo.spice
.param vcm_in=1.25

* supplies ramp from zero, en follows DVDD
vavdd avdd 0 PWL(0 0 1u {vdd})
vdvdd dvdd 0 PWL(0 0 1u {dvdd})
vvref vref 0 PWL(0 0 1u {vref})
ven ens 0 PWL(0 0 1u {dvdd})
ren ens en 100

* 16 MHz clock with 1 ns edges
vclk clks 0 PULSE(0 {dvdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 50

* input steps between the 8 us windows that start at 6, 15 and 24 us
* The loop runs from about 4.5 us, and the window estimate adds the first
* integrator's charge back, so a window needs no settled loop, only a running one.
vinp inps 0 PWL(0 {vcm_in - 0.5} 14.4u {vcm_in - 0.5} 14.5u {vcm_in} 23.4u {vcm_in} 23.5u {vcm_in + 0.5})
rinp inps inp 10
vinn inns 0 PWL(0 {vcm_in + 0.5} 14.4u {vcm_in + 0.5} 14.5u {vcm_in} 23.4u {vcm_in} 23.5u {vcm_in - 0.5})
rinn inns inn 10
vvin vinref 0 PWL(0 -1 14.4u -1 14.5u 0 23.4u 0 23.5u 1)
rvin vinref 0 1meg

xdut inp inn outp outn en clk avdd dvdd vref 0 krimo
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(xdut.rst33) v(xdut.trim33_2) v(xdut.trim33_1) v(xdut.trim33_0) v(outp) v(outn) v(vref) v(avdd) v(dvdd) v(vinref) i(vavdd) i(vdvdd) i(vvref)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
tran 1n 32u 0 4n
let power = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd) + v(vref)*i(vvref))
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(outp) v(outn) v(vref) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) power v(vinref)
+ v(xdut.rst33) v(avdd) v(xdut.trim33_2) v(xdut.trim33_1) v(xdut.trim33_0)
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
