* Tune comparator against the tap: tap_mv, offset_mv, hysteresis_mv, t_dec_ns, t_tune_ns, tap_kick_mv, range_fail,
* q_enabled, q_disabled, qb_disabled, i_idle_ua, i_off_ua
.control
save v(tune33) v(tune33b) v(tune) v(clk33) v(t4) v(vrep) v(avdd) v(dvdd) i(vavdd_cmp)

* tap with the ladder enabled, just before strobe 2, and the rails
alterparam prior = 0
reset
tran 0.1n 450n 0 0.5n
meas tran tap_now find v(t4) at=445n
meas tran avdd_now find v(avdd) at=445n
meas tran dvdd_now find v(dvdd) at=445n
set tap_text = "$&tap_now"
set avdd_text = "$&avdd_now"
set dvdd_text = "$&dvdd_now"
setplot const
let tap = $tap_text
let half = $avdd_text/2
let half_dvdd = $dvdd_text/2

* threshold by bisection over +-80 mV around the tap, first after a low decision, then after a high one.
* The step is held to 0.5 ns: near the threshold the latch resolves slowly and longer steps stop the run.
let thresholds = vector(2)
let side = 0
foreach prior_level -0.1 0.1
  alterparam prior = $prior_level
  reset
  let low = tap - 0.08
  let high = tap + 0.08
  let step = 0
  while step lt 12
    let middle = (low + high)/2
    alter vlevel dc = $&middle
    tran 0.1n 510n 0 0.5n
    meas tran q_now find v(tune33) at=505n
    let decided_high = q_now gt const.half
    set decided_text = "$&decided_high"
    setplot const
    if $decided_text
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let thresholds[side] = (low + high)/2
  let side = side + 1
end
let offset_mv = ((thresholds[0] + thresholds[1])/2 - tap)*1000
let hysteresis_mv = (thresholds[1] - thresholds[0])*1000
let tap_mv = tap*1000
print tap_mv offset_mv hysteresis_mv

* decision time at 1 mV beyond this sample's threshold, q rising then q falling
let delays = vector(4)
let kick = 0
let side = 0
foreach prior_level -0.1 0.1
  alterparam prior = $prior_level
  reset
  let level_now = thresholds[side] + 0.001 - 0.002*side
  alter vlevel dc = $&level_now
  tran 0.02n 510n 0 0.2n
  let half = const.half
  let half_dvdd = const.half_dvdd
  if const.side eq 0
    meas tran dec_time trig v(clk33) val=half rise=2 targ v(tune33) val=half rise=1
    meas tran tune_time trig v(clk33) val=half rise=2 targ v(tune) val=half_dvdd rise=1
  else
    meas tran dec_time trig v(clk33) val=half rise=2 targ v(tune33) val=half fall=1
    meas tran tune_time trig v(clk33) val=half rise=2 targ v(tune) val=half_dvdd fall=1
  end
  meas tran kick_low min v(t4) from=440n to=510n
  meas tran kick_high max v(t4) from=440n to=510n
  let kick_now = abs(kick_low - const.tap)
  if abs(kick_high - const.tap) gt kick_now
    let kick_now = abs(kick_high - const.tap)
  end
  set dec_text = "$&dec_time"
  set tune_text = "$&tune_time"
  set kick_text = "$&kick_now"
  setplot const
  let delays[side] = $dec_text
  let delays[side + 2] = $tune_text
  if $kick_text gt kick
    let kick = $kick_text
  end
  let side = side + 1
end
let t_dec_ns = delays[0]*1e9
if delays[1] gt delays[0]
  let t_dec_ns = delays[1]*1e9
end
let t_tune_ns = delays[2]*1e9
if delays[3] gt delays[2]
  let t_tune_ns = delays[3]*1e9
end
let tap_kick_mv = kick*1000
print t_dec_ns t_tune_ns tap_kick_mv

* vrep at the ends of its range: 0.85 V must read low, 1.75 V high
let failures = 0
foreach case 0.85 1.75
  alterparam prior = 0
  reset
  alter vlevel dc = $case
  tran 0.1n 510n 0 0.5n
  meas tran q_case find v(tune33) at=505n
  let got = q_case gt const.half
  set got_text = "$&got"
  setplot const
  let got = $got_text
  let expected = $case gt 1.3
  if expected ne got
    let failures = failures + 1
  end
end
let range_fail = failures
print range_fail

* forced state and supply current late between strobes, enabled and then disabled with the strobe still running
alterparam prior = 0
reset
alter vlevel dc = 1.75
tran 0.1n 1.65u 0 0.5n
meas tran q_enabled find v(tune33) at=1.19u
meas tran q_disabled find v(tune33) at=1.6u
meas tran qb_disabled find v(tune33b) at=1.6u
meas tran i_idle avg i(vavdd_cmp) from=1.17u to=1.195u
meas tran i_disabled avg i(vavdd_cmp) from=1.55u to=1.645u
let i_idle_ua = -i_idle*1e6
let i_off_ua = -i_disabled*1e6
print q_enabled q_disabled qb_disabled i_idle_ua i_off_ua
.endc
