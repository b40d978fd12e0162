* Replica against the first integrator over codes 0 to 7: tap_mv, vrep_mv, margin_mv, dis_residual_mv,
* chg_ns, cmp_wrong, code, sar_margin_mv, track_pct, rc_err_pct, and per code ratio_err_pct, tau_rep_ns, tau_int_ns
.control
save v(vrep) v(vref) v(t4) v(tune33) v(chg33) v(avdd) i(vin) i(vvg)
tran 0.2n 6.25u 0 2n

* replica: vrep at the end of each hold clock gives the RC it charged with
meas tran vref_v avg v(vref) from=100n to=200n
meas tran avdd_v avg v(avdd) from=100n to=200n
meas tran tap avg v(t4) from=800n to=900n
let vreps = vector(8)
let decisions = vector(8)
let tau_rep = vector(8)
let residual = 0
let k = 0
while k lt 8
  let sample_time = 250n + k*750n + 680n
  let decision_time = 250n + k*750n + 745n
  let empty_time = 250n + k*750n + 124n
  meas tran vrep_now find v(vrep) at=sample_time
  meas tran tune_now find v(tune33) at=decision_time
  meas tran vrep_empty find v(vrep) at=empty_time
  let vreps[k] = vrep_now
  let decisions[k] = tune_now gt avdd_v/2
  let tau_rep[k] = 500n/(-ln(1 - vrep_now/vref_v))
  if abs(vrep_empty) gt residual
    let residual = abs(vrep_empty)
  end
  let k = k + 1
end
let dis_residual_mv = residual*1000
let tap_mv = tap*1000
let vrep_mv = vreps[4]*1000
let margin_mv = (vreps[4] - tap)*1000
print tap_mv vrep_mv margin_mv dis_residual_mv

* charge pulse at the switch gate, code 4
let half = avdd_v/2
meas tran chg_on when v(chg33)=half rise=5
meas tran chg_off when v(chg33)=half fall=5
let chg_ns = (chg_off - chg_on)*1e9
print chg_ns

* comparator against vrep and the tap at every code
let wrong = 0
let k = 0
while k lt 8
  if (vreps[k] gt tap) ne decisions[k]
    let wrong = wrong + 1
  end
  let k = k + 1
end
let cmp_wrong = wrong
print cmp_wrong

* SAR on the comparator's decisions: a trial bit stays while vrep ends above the tap
let code = 0
let closest = 1
foreach step 4 2 1
  let trial = code + $step
  if abs(vreps[trial] - tap) lt closest
    let closest = abs(vreps[trial] - tap)
  end
  if decisions[trial] eq 1
    let code = trial
  end
end
let sar_margin_mv = closest*1000
print code sar_margin_mv
let rep = tau_rep
let rin_now = 0.02/(-i(vin)[0])
setplot const
let rep = tran1.rep
let code = tran1.code
let avdd_v = tran1.avdd_v
let rin = tran1.rin_now

* integrator: Rin from the DC current, C1 from the ac current into the held virtual ground
let tau_int = vector(8)
let k = 0
while k lt 8
  let gate0 = (k - 2*floor(k/2))*avdd_v
  let gate1 = (floor(k/2) - 2*floor(k/4))*avdd_v
  let gate2 = floor(k/4)*avdd_v
  alter vg0 dc = $&gate0
  alter vg1 dc = $&gate1
  alter vg2 dc = $&gate2
  ac lin 1 318k 318k
  let reading = rin*imag(i(vvg))/(2*pi*318k)
  set reading_text = "$&reading"
  setplot const
  let tau_int[k] = $reading_text
  let k = k + 1
end

* tracking against the design ratio Rrep*Crep = 1.5 Rin*C1
let ratio_err_pct = (rep/(1.5*tau_int) - 1)*100
let track_pct = vecmax(abs(ratio_err_pct))
let rc_err_pct = (tau_int[code]/500n - 1)*100
print track_pct rc_err_pct
foreach index 0 1 2 3 4 5 6 7
  let value = ratio_err_pct[$index]
  let rep_ns = rep[$index]*1e9
  let int_ns = tau_int[$index]*1e9
  echo ratio_err_pct_$index = $&value
  echo tau_rep_ns_$index = $&rep_ns
  echo tau_int_ns_$index = $&int_ns
end
.endc
