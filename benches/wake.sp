Krimo whole macro: wake-up from enable at zero input

.include ../spice/krimo.spice
.param vin=0 vcm_in=1.25

* supplies come up in 100 ns, before en; starting from zero also keeps the
* operating point clear of the latches' metastable solutions
vavdd avdd 0 PWL(0 0 100n {vdd})
vdvdd dvdd 0 PWL(0 0 100n {dvdd})
vvref vref 0 PWL(0 0 100n {vref})

* en rises at 1 us with a 2 ns edge
ven ens 0 PWL(0 0 1u 0 1.002u {dvdd})
ren ens en 100

vclk clks 0 PULSE(0 {dvdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 50

vinp inps 0 {vcm_in + vin/2}
rinp inps inp 10
vinn inns 0 {vcm_in - vin/2}
rinn inns inn 10
vvin vinref 0 {vin}
rvin vinref 0 1meg

xdut inp inn outp outn en clk avdd dvdd vref 0 krimo
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(outp) v(outn) v(vref) v(en) v(dvdd) v(vinref) v(avdd) v(xdut.trim33_2) v(xdut.trim33_1) v(xdut.trim33_0)
+ v(xdut.rst33)
tran 1n 26u 0 4n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(outp) v(outn) v(vref) v(en) v(dvdd) v(vinref)
+ v(avdd) v(xdut.trim33_2) v(xdut.trim33_1) v(xdut.trim33_0) v(xdut.rst33)
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
