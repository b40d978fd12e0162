krimo bias: start-up after enable, supply ramps and a supply dip, bias current, vcm, disabled current, VREF alone

vss vss 0 0

* enable step at 1 us, disabled again at 6 us
vavdd1 avdd1 0 {vdd}
vvref1 vref1 0 {vref}
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
venb enb_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 6u 0 6.001u {vdd})
ren en_source en33 1k
renb enb_source en33b 1k
xstep avdd1 vss en33 en33b ib1_step ib2_step vcm_step vref1 krimo_bias

* en tied high in the three supply cases below
* AVDD and VREF ramp together from 1 us to 2 us
vavdd2 avdd2 0 pwl(0 0 1u 0 2u {vdd})
vvref2 vref2 0 pwl(0 0 1u 0 2u {vref})
xramp avdd2 vss avdd2 vss ib1_ramp ib2_ramp vcm_ramp vref2 krimo_bias

* AVDD and VREF ramp together from 1 us to 101 us
vavdd3 avdd3 0 pwl(0 0 1u 0 101u {vdd})
vvref3 vref3 0 pwl(0 0 1u 0 101u {vref})
xslow avdd3 vss avdd3 vss ib1_slow ib2_slow vcm_slow vref3 krimo_bias

* AVDD up in 1 us, then 2 us at 1.0 V from 10.1 us to 12.1 us; VREF stays up
vavdd4 avdd4 0 pwl(0 0 1u 0 2u {vdd} 10u {vdd} 10.1u 1.0 12.1u 1.0 12.2u {vdd})
vvref4 vref4 0 pwl(0 0 1u 0 2u {vref})
xdip avdd4 vss avdd4 vss ib1_dip ib2_dip vcm_dip vref4 krimo_bias

* VREF up with AVDD off, so en33 and en33b are both low
vavdd5 avdd5 0 0
vvref5 vref5 0 {vref}
xnoavdd avdd5 vss vss vss ib1_noavdd ib2_noavdd vcm_noavdd vref5 krimo_bias

* integrator loads: a diode-connected PMOS on each output
xload1_step ib1_load_step ib1_load_step avdd1 avdd1 sg13_hv_pmos w=10u l=1u ng=1 m=1
vib1_step ib1_load_step ib1_step 0
xload2_step ib2_step ib2_step avdd1 avdd1 sg13_hv_pmos w=10u l=1u ng=1 m=1
xload1_ramp ib1_load_ramp ib1_load_ramp avdd2 avdd2 sg13_hv_pmos w=10u l=1u ng=1 m=1
vib1_ramp ib1_load_ramp ib1_ramp 0
xload2_ramp ib2_ramp ib2_ramp avdd2 avdd2 sg13_hv_pmos w=10u l=1u ng=1 m=1
xload1_slow ib1_load_slow ib1_load_slow avdd3 avdd3 sg13_hv_pmos w=10u l=1u ng=1 m=1
vib1_slow ib1_load_slow ib1_slow 0
xload2_slow ib2_slow ib2_slow avdd3 avdd3 sg13_hv_pmos w=10u l=1u ng=1 m=1
xload1_dip ib1_load_dip ib1_load_dip avdd4 avdd4 sg13_hv_pmos w=10u l=1u ng=1 m=1
vib1_dip ib1_load_dip ib1_dip 0
xload2_dip ib2_dip ib2_dip avdd4 avdd4 sg13_hv_pmos w=10u l=1u ng=1 m=1
xload1_noavdd ib1_noavdd ib1_noavdd avdd5 avdd5 sg13_hv_pmos w=10u l=1u ng=1 m=1
xload2_noavdd ib2_noavdd ib2_noavdd avdd5 avdd5 sg13_hv_pmos w=10u l=1u ng=1 m=1

* CMFB reference gates
cvcm_step vcm_step 0 100f
cvcm_ramp vcm_ramp 0 100f
cvcm_slow vcm_slow 0 100f
cvcm_dip vcm_dip 0 100f
cvcm_noavdd vcm_noavdd 0 100f

.control
save i(vvref5) i(vavdd5)
.endc

.include bias_start.inc

* vcm on its own, the disabled bias's vcm, and what VREF alone draws
.control
let vcm_settle_step_us = settle_vcm_step
let vcm_settle_ramp_us = settle_vcm_ramp
let vcm_settle_slow_us = settle_vcm_slow
let vcm_settle_dip_us = settle_vcm_dip
meas tran vcm_off find v(vcm_step) at=7.9u
meas tran i_vref_alone avg i(vvref5) from=100u to=105.9u
meas tran i_avdd_alone avg i(vavdd5) from=100u to=105.9u
let vcm_off_v = vcm_off
let i_vref_alone_ua = -i_vref_alone*1e6
let i_avdd_alone_ua = -i_avdd_alone*1e6
print vcm_settle_step_us vcm_settle_ramp_us vcm_settle_slow_us vcm_settle_dip_us vcm_off_v
print i_vref_alone_ua i_avdd_alone_ua
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
