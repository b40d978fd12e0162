krimo bias: start-up after enable and after a supply ramp, bias current, vcm, disabled current

vss vss 0 0

* enable step at 1 us, disabled again at 6 us
vavdd1 avdd1 0 {vdd}
vvref1 vref1 0 {vref}
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
venb enb_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 6u 0 6.001u {vdd})
ren en_source en33 1k
renb enb_source en33b 1k
xstep avdd1 vss en33 en33b ib1_step ib2_step vcm_step vref1 krimo_bias

* AVDD and VREF ramp from 1 us to 2 us, with the enable tied to AVDD
vavdd2 avdd2 0 pwl(0 0 1u 0 2u {vdd})
vvref2 vref2 0 pwl(0 0 1u 0 2u {vref})
xramp avdd2 vss avdd2 vss ib1_ramp ib2_ramp vcm_ramp vref2 krimo_bias

* integrator loads: a diode-connected PMOS on each output
xload1_step ib1_load_step ib1_load_step avdd1 avdd1 sg13_hv_pmos w=10u l=1u ng=1 m=1
vib1_step ib1_load_step ib1_step 0
xload2_step ib2_step ib2_step avdd1 avdd1 sg13_hv_pmos w=10u l=1u ng=1 m=1
xload1_ramp ib1_load_ramp ib1_load_ramp avdd2 avdd2 sg13_hv_pmos w=10u l=1u ng=1 m=1
vib1_ramp ib1_load_ramp ib1_ramp 0
xload2_ramp ib2_ramp ib2_ramp avdd2 avdd2 sg13_hv_pmos w=10u l=1u ng=1 m=1

* CMFB reference gates
cvcm_step vcm_step 0 100f
cvcm_ramp vcm_ramp 0 100f

.include bias_start.inc
.end
