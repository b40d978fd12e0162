Krimo whole macro: power-down current after running

.include ../spice/krimo.spice
.param vcm_in=1.5

* supplies come up in 100 ns, before en; starting from zero also keeps the
* operating point clear of the latches' metastable solutions
vavdd avdd 0 PWL(0 0 100n {vdd})
vdvdd dvdd 0 PWL(0 0 100n {dvdd})
vvref vref 0 PWL(0 0 100n {vref})

* run, then en falls at 8 us; the clock keeps running
ven ens 0 PWL(0 0 1u 0 1.002u {dvdd} 8u {dvdd} 8.002u 0)
ren ens en 100

vclk clks 0 PULSE(0 {dvdd} 20n 1n 1n 30.25n 62.5n)
rclk clks clk 50

* zero differential input at the highest common mode, 10 ohm per side
vinp inps 0 {vcm_in}
rinp inps inp 10
vinn inns 0 {vcm_in}
rinn inns inn 10

xdut inp inn outp outn en clk avdd dvdd vref 0 krimo
cloadp outp 0 1p
cloadn outn 0 1p

.control
save i(vavdd) i(vdvdd) i(vvref) i(vinp) i(vinn) v(outp) v(outn) v(vref)
tran 1n 14u 0 2n
meas tran iavdd avg i(vavdd) from=12u to=14u
meas tran idvdd avg i(vdvdd) from=12u to=14u
meas tran ivref avg i(vvref) from=12u to=14u
let iin = abs(i(vinp)) + abs(i(vinn))
meas tran iinput avg iin from=12u to=14u
meas tran outmax max v(outp) from=12u to=14u

* the macro must have been running before en fell, or the figure means nothing
meas tran iavdd_run avg i(vavdd) from=7u to=7.9u
meas tran outp_run avg v(outp) from=7u to=7.9u
meas tran vref_run avg v(vref) from=7u to=7.9u
let i_run_ua = -1e6*iavdd_run
let duty_run = outp_run/vref_run
let i_ua = -1e6*(iavdd + idvdd)
if (i_run_ua lt 100) | (duty_run lt 0.25) | (duty_run gt 0.75)
  let i_ua = 1000
end
print i_run_ua duty_run
let ivref_ua = -1e6*ivref
let iin_ua = 1e6*iinput
print i_ua ivref_ua iin_ua
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
