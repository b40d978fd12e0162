* Start-up of the bias in four cases: start_us, ib1_ua, vcm_v, i_on_ua, i_off_ua
.control
save v(vcm_step) v(vcm_ramp) v(vcm_slow) v(vcm_dip)
+ i(vib1_step) i(vib1_ramp) i(vib1_slow) i(vib1_dip) i(vavdd1) i(vvref1)
tran 2n 106u

* final values, well after each case has settled
meas tran ib_step_final avg i(vib1_step) from=5.5u to=5.9u
meas tran vcm_step_final avg v(vcm_step) from=5.5u to=5.9u
meas tran ib_ramp_final avg i(vib1_ramp) from=7.5u to=7.9u
meas tran vcm_ramp_final avg v(vcm_ramp) from=7.5u to=7.9u
meas tran ib_slow_final avg i(vib1_slow) from=105.5u to=105.9u
meas tran vcm_slow_final avg v(vcm_slow) from=105.5u to=105.9u
meas tran ib_dip_final avg i(vib1_dip) from=17.5u to=17.9u
meas tran vcm_dip_final avg v(vcm_dip) from=17.5u to=17.9u
let ib1_ua = ib_step_final*1e6
let vcm_v = vcm_step_final
print ib1_ua vcm_v

* bands: 5 % of the reference current, 1 % of vcm
let band_ib_step = abs(i(vib1_step) - ib_step_final) - 0.05*abs(ib_step_final)
let band_vcm_step = abs(v(vcm_step) - vcm_step_final) - 0.01*vcm_step_final
let band_ib_ramp = abs(i(vib1_ramp) - ib_ramp_final) - 0.05*abs(ib_ramp_final)
let band_vcm_ramp = abs(v(vcm_ramp) - vcm_ramp_final) - 0.01*vcm_ramp_final
let band_ib_slow = abs(i(vib1_slow) - ib_slow_final) - 0.05*abs(ib_slow_final)
let band_vcm_slow = abs(v(vcm_slow) - vcm_slow_final) - 0.01*vcm_slow_final
let band_ib_dip = abs(i(vib1_dip) - ib_dip_final) - 0.05*abs(ib_dip_final)
let band_vcm_dip = abs(v(vcm_dip) - vcm_dip_final) - 0.01*vcm_dip_final

* Each time is the last entry into the band, counted from the case's reference: the
* enable edge (1 us), the start of the short ramp (1 us), the end of the slow ramp
* (101 us) and the end of the dip (12.2 us). Every case starts from zero at 1 us, so a
* working bias always enters its band once. A signal that is back inside before the
* reference reads 0. A search that finds nothing keeps its start value, 1000 us.
let t_ib_step = 1001u
let t_vcm_step = 1001u
let t_ib_ramp = 1001u
let t_vcm_ramp = 1001u
let t_ib_slow = 1101u
let t_vcm_slow = 1101u
let t_ib_dip = 1012.2u
let t_vcm_dip = 1012.2u
meas tran t_ib_step when band_ib_step=0 fall=last from=1u to=5.9u
meas tran t_vcm_step when band_vcm_step=0 fall=last from=1u to=5.9u
meas tran t_ib_ramp when band_ib_ramp=0 fall=last from=1u to=7.9u
meas tran t_vcm_ramp when band_vcm_ramp=0 fall=last from=1u to=7.9u
meas tran t_ib_slow when band_ib_slow=0 fall=last from=1u to=105.9u
meas tran t_vcm_slow when band_vcm_slow=0 fall=last from=1u to=105.9u
meas tran t_ib_dip when band_ib_dip=0 fall=last from=1u to=17.9u
meas tran t_vcm_dip when band_vcm_dip=0 fall=last from=1u to=17.9u

let settle_ib_step = (t_ib_step - 1u)*1e6
let settle_vcm_step = (t_vcm_step - 1u)*1e6
let settle_ib_ramp = (t_ib_ramp - 1u)*1e6
let settle_vcm_ramp = (t_vcm_ramp - 1u)*1e6
let settle_ib_slow = (t_ib_slow - 101u)*1e6
let settle_vcm_slow = (t_vcm_slow - 101u)*1e6
let settle_ib_dip = (t_ib_dip - 12.2u)*1e6
let settle_vcm_dip = (t_vcm_dip - 12.2u)*1e6
if settle_ib_slow lt 0
  let settle_ib_slow = 0
end
if settle_vcm_slow lt 0
  let settle_vcm_slow = 0
end
if settle_ib_dip lt 0
  let settle_ib_dip = 0
end
if settle_vcm_dip lt 0
  let settle_vcm_dip = 0
end
let start_step_us = max(settle_ib_step, settle_vcm_step)
let start_ramp_us = max(settle_ib_ramp, settle_vcm_ramp)
let start_slow_us = max(settle_ib_slow, settle_vcm_slow)
let start_dip_us = max(settle_ib_dip, settle_vcm_dip)

* a case whose bias never starts
if abs(ib_step_final) lt 5u or vcm_step_final lt 1
  let start_step_us = 1000
end
if abs(ib_ramp_final) lt 5u or vcm_ramp_final lt 1
  let start_ramp_us = 1000
end
if abs(ib_slow_final) lt 5u or vcm_slow_final lt 1
  let start_slow_us = 1000
end
if abs(ib_dip_final) lt 5u or vcm_dip_final lt 1
  let start_dip_us = 1000
end
let start_us = max(max(start_step_us, start_ramp_us), max(start_slow_us, start_dip_us))
print start_step_us start_ramp_us start_slow_us start_dip_us start_us

* supply current of the enabled bias with its loads, and of the disabled one
meas tran i_avdd_on avg i(vavdd1) from=5.5u to=5.9u
meas tran i_vref_on avg i(vvref1) from=5.5u to=5.9u
meas tran i_avdd_off avg i(vavdd1) from=7.5u to=7.9u
meas tran i_vref_off avg i(vvref1) from=7.5u to=7.9u
let i_on_ua = -(i_avdd_on + i_vref_on)*1e6
let i_off_ua = -(i_avdd_off + i_vref_off)*1e6
print i_on_ua i_off_ua
.endc
