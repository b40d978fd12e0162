* Start-up of the bias after an enable at 1 us and a supply ramp from 1 us: start_us, ib1_ua, vcm_v, i_on_ua, i_off_ua
.control
save v(vcm_step) v(vcm_ramp) i(vib1_step) i(vib1_ramp) i(vavdd1) i(vvref1)
tran 1n 8u

* final values, 1 us before the disable
meas tran ib_final avg i(vib1_step) from=5.5u to=5.9u
meas tran vcm_final avg v(vcm_step) from=5.5u to=5.9u
meas tran ib_ramp_final avg i(vib1_ramp) from=7.5u to=7.9u
meas tran vcm_ramp_final avg v(vcm_ramp) from=7.5u to=7.9u
let ib1_ua = ib_final*1e6
let vcm_v = vcm_final
print ib1_ua vcm_v

* settling: the last time each signal leaves its band, from the enable or the start of the ramp
let band_ib_step = abs(i(vib1_step) - ib_final) - 0.05*abs(ib_final)
let band_vcm_step = abs(v(vcm_step) - vcm_final) - 0.01*vcm_final
let band_ib_ramp = abs(i(vib1_ramp) - ib_ramp_final) - 0.05*abs(ib_ramp_final)
let band_vcm_ramp = abs(v(vcm_ramp) - vcm_ramp_final) - 0.01*vcm_ramp_final
* a measure that finds nothing keeps these, so a bias that never starts reads 1000
let t_ib_step = 1001u
let t_vcm_step = 1001u
let t_ib_ramp = 1001u
let t_vcm_ramp = 1001u
meas tran t_ib_step when band_ib_step=0 fall=last from=1u to=5.9u
meas tran t_vcm_step when band_vcm_step=0 fall=last from=1u to=5.9u
meas tran t_ib_ramp when band_ib_ramp=0 fall=last from=1u to=7.9u
meas tran t_vcm_ramp when band_vcm_ramp=0 fall=last from=1u to=7.9u
let start_step_us = (t_ib_step - 1u)*1e6
if t_vcm_step gt t_ib_step
  let start_step_us = (t_vcm_step - 1u)*1e6
end
let start_ramp_us = (t_ib_ramp - 1u)*1e6
if t_vcm_ramp gt t_ib_ramp
  let start_ramp_us = (t_vcm_ramp - 1u)*1e6
end
let start_us = start_step_us
if start_ramp_us gt start_us
  let start_us = start_ramp_us
end

* a bias that never starts
if abs(ib_final) lt 5u or abs(ib_ramp_final) lt 5u or vcm_final lt 1 or vcm_ramp_final lt 1
  let start_us = 1000
end
print start_step_us start_ramp_us start_us

* supply current of the enabled bias with its loads, and of the disabled one
meas tran i_avdd_on avg i(vavdd1) from=5.5u to=5.9u
meas tran i_vref_on avg i(vvref1) from=5.5u to=5.9u
meas tran i_avdd_off avg i(vavdd1) from=7.5u to=7.9u
meas tran i_vref_off avg i(vvref1) from=7.5u to=7.9u
let i_on_ua = -(i_avdd_on + i_vref_on)*1e6
let i_off_ua = -(i_avdd_off + i_vref_off)*1e6
print i_on_ua i_off_ua
.endc
