* Thresholds of th4 (t5 - t4) and th7 (t8 - t1) in x2 = v(x2p) - v(x2n), each after a low and after a high
* decision: offset_inner_mv, offset_outer_mv, hysteresis_inner_mv, hysteresis_outer_mv
.control
save v(th4) v(th7) v(xquant.t1) v(tap4) v(xquant.t5) v(xquant.t8) v(dvdd)

* taps with the ladder enabled, just before strobe 2
alterparam prior = 0
reset
tran 0.1n 1450n 0 0.5n
meas tran t1_now find v(xquant.t1) at=1445n
meas tran t4_now find v(tap4) at=1445n
meas tran t5_now find v(xquant.t5) at=1445n
meas tran t8_now find v(xquant.t8) at=1445n
meas tran dvdd_now find v(dvdd) at=1445n
let taps_inner = t5_now - t4_now
let taps_outer = t8_now - t1_now
set inner_text = "$&taps_inner"
set outer_text = "$&taps_outer"
set dvdd_text = "$&dvdd_now"
setplot const
let taps = vector(2)
let taps[0] = $inner_text
let taps[1] = $outer_text
let half_dvdd = $dvdd_text/2

* bisection over +-80 mV about the taps, 12 steps. The step is held to 0.5 ns: near the threshold
* the latch resolves slowly.
let found = vector(4)
let entry = 0
foreach output th4 th7
  foreach prior_level -0.1 0.1
    alterparam prior = $prior_level
    reset
    let low = taps[floor(entry/2)] - 0.08
    let high = taps[floor(entry/2)] + 0.08
    let step = 0
    while step lt 12
      let middle = (low + high)/2
      let half = middle/2
      alter vhalf_p dc = $&half
      alter vhalf_n dc = $&half
      tran 0.1n 1510n 0 0.5n
      meas tran q_now find v($output) at=1505n
      let decided_high = q_now gt const.half_dvdd
      set decided_text = "$&decided_high"
      setplot const
      if $decided_text
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let found[entry] = (low + high)/2
    let entry = entry + 1
  end
end

* offset: mean threshold against the taps; hysteresis: after a high decision less after a low one
let offset_inner_mv = ((found[0] + found[1])/2 - taps[0])*1000
let offset_outer_mv = ((found[2] + found[3])/2 - taps[1])*1000
let hysteresis_inner_mv = (found[1] - found[0])*1000
let hysteresis_outer_mv = (found[3] - found[2])*1000
print offset_inner_mv offset_outer_mv hysteresis_inner_mv hysteresis_outer_mv
.endc
