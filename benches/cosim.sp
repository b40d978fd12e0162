Krimo code-to-PWM logic in d_cosim: hold, codes, centring and power-down

.include ../spice/krimo_logic.spice

vss vss 0 0
vdvdd dvdd 0 {dvdd}
vavdd avdd 0 {vdd}
vvref vref 0 {vref}

* 16 MHz clock, rising edges cross DVDD/2 at 16.125 ns + k * 62.5 ns
vclk clk_source 0 PULSE(0 {dvdd} 15.625n 1n 1n 30.25n 62.5n)
rclk clk_source clk 50

* en rises at 1 us, so the hold runs from clock 17 to clock 97 and run starts at 6078.625 ns
* en falls again at 11.7 us
ven en_source 0 PWL(0 0 1000n 0 1001n {dvdd} 11700n {dvdd} 11701n 0)
ren en_source en 500
vtune tune_source 0 0
rtune tune_source tune 500

* thermometer codes
* All ones during the hold, which the first run period must ignore. Then one code per
* period, set 200 ns into the period before it plays: +1 0 +4 +4 -4 -3 +3 -1 +2 -2,
* where +2 comes with a bubble (th4 low, th6 high).
vth0 th0_source 0 PWL(0 {dvdd} 8278.625n {dvdd} 8279.625n 0 8778.625n 0 8779.625n {dvdd})
vth1 th1_source 0 PWL(0 {dvdd} 8278.625n {dvdd} 8279.625n 0 9278.625n 0 9279.625n {dvdd})
vth2 th2_source 0 PWL(0 {dvdd} 8278.625n {dvdd} 8279.625n 0 9278.625n 0 9279.625n {dvdd} 10778.625n {dvdd} 10779.625n 0)
vth3 th3_source 0 PWL(0 {dvdd} 8278.625n {dvdd} 8279.625n 0 9278.625n 0 9279.625n {dvdd} 9778.625n {dvdd} 9779.625n 0 10278.625n 0 10279.625n {dvdd} 10778.625n {dvdd} 10779.625n 0)
vth4 th4_source 0 PWL(0 {dvdd} 6778.625n {dvdd} 6779.625n 0 7278.625n 0 7279.625n {dvdd} 8278.625n {dvdd} 8279.625n 0 9278.625n 0 9279.625n {dvdd} 9778.625n {dvdd} 9779.625n 0)
vth5 th5_source 0 PWL(0 {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd} 8278.625n {dvdd} 8279.625n 0 9278.625n 0 9279.625n {dvdd} 9778.625n {dvdd} 9779.625n 0 10278.625n 0 10279.625n {dvdd} 10778.625n {dvdd} 10779.625n 0)
vth6 th6_source 0 PWL(0 {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd} 8278.625n {dvdd} 8279.625n 0 9278.625n 0 9279.625n {dvdd} 9778.625n {dvdd} 9779.625n 0 10278.625n 0 10279.625n {dvdd} 10778.625n {dvdd} 10779.625n 0)
vth7 th7_source 0 PWL(0 {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd} 8278.625n {dvdd} 8279.625n 0)
rth0 th0_source th0 1k
rth1 th1_source th1 1k
rth2 th2_source th2 1k
rth3 th3_source th3 1k
rth4 th4_source th4 1k
rth5 th5_source th5 1k
rth6 th6_source th6 1k
rth7 th7_source th7 1k

xdut clk en tune th0 th1 th2 th3 th4 th5 th6 th7 trim0 trim1 trim2 chg en_a rst clk_q
+ pwm_p pwm_n pwm_pb pwm_nb dvdd vss krimo_logic

* next stages
xrefp dvdd vref vss pwm_p pwm_p25 krimo_lsref
xrefn dvdd vref vss pwm_n pwm_n25 krimo_lsref
xrefpb dvdd vref vss pwm_pb pwm_pb25 krimo_lsref
xrefnb dvdd vref vss pwm_nb pwm_nb25 krimo_lsref
xupen dvdd avdd vss en_a en33 en33b krimo_lsup
xuprst dvdd avdd vss rst rst33 rst33b krimo_lsup
xupclk dvdd avdd vss clk_q clk33 clk33b krimo_lsup
ctrim0 trim0 vss 5f
ctrim1 trim1 vss 5f
ctrim2 trim2 vss 5f
cchg chg vss 5f

.control
save v(clk) v(en_a) v(rst) v(clk_q) v(pwm_p) v(pwm_n) v(pwm_pb) v(pwm_nb)
+ v(trim0) v(trim1) v(trim2) v(chg) v(dvdd)
tran 1n 12u 0 2n

let vdd_logic = mean(v(dvdd))
let half = vdd_logic/2
let slot = 62.5e-9
let hold_start = 1078.625e-9
let run_start = 6078.625e-9
let en_fall = 11700e-9

* hold length, from en_a rising to rst falling
let t_en_a = -1
let t_rst = -1
meas tran t_en_a when v(en_a)=$&half rise=1
meas tran t_rst when v(rst)=$&half fall=1
let hold_clocks = (t_rst - t_en_a)/slot
echo "hold_clocks = $&hold_clocks"

* state checks: hold, run, and power-down before and after
let hold_state_bad = 0
let run_state_bad = 0
let pd_outputs_high = 0
let pd_state_bad = 0

let ts = hold_start + 5e-9
let te = run_start - 5e-9
meas tran hp max v(pwm_p) from=$&ts to=$&te
meas tran hn max v(pwm_n) from=$&ts to=$&te
meas tran hpb min v(pwm_pb) from=$&ts to=$&te
meas tran hnb min v(pwm_nb) from=$&ts to=$&te
meas tran hrst min v(rst) from=$&ts to=$&te
meas tran hena min v(en_a) from=$&ts to=$&te
meas tran hclk max v(clk_q) from=$&ts to=$&te
let hold_state_bad = (hp gt half) + (hn gt half) + (hpb lt half) + (hnb lt half) + (hrst lt half) + (hena lt half) + (hclk gt half)

let ts = run_start + 5e-9
let te = en_fall
meas tran rrst max v(rst) from=$&ts to=$&te
meas tran rena min v(en_a) from=$&ts to=$&te
let run_state_bad = (rrst gt half) + (rena lt half)

foreach window 1 2
  if $window = 1
    let ts = 100e-9
    let te = 995e-9
  else
    let ts = en_fall + 50e-9
    let te = 12e-6
  end
  meas tran dp max v(pwm_p) from=$&ts to=$&te
  meas tran dn max v(pwm_n) from=$&ts to=$&te
  meas tran dpb max v(pwm_pb) from=$&ts to=$&te
  meas tran dnb max v(pwm_nb) from=$&ts to=$&te
  meas tran drst min v(rst) from=$&ts to=$&te
  meas tran dena max v(en_a) from=$&ts to=$&te
  meas tran dclk max v(clk_q) from=$&ts to=$&te
  let pd_outputs_high = pd_outputs_high + (dp gt half) + (dn gt half) + (dpb gt half) + (dnb gt half)
  let pd_state_bad = pd_state_bad + (drst lt half) + (dena gt half) + (dclk gt half)
end
echo "hold_state_bad = $&hold_state_bad"
echo "run_state_bad = $&run_state_bad"
echo "pd_outputs_high = $&pd_outputs_high"
echo "pd_state_bad = $&pd_state_bad"

* clk_q stays low from en rising to slot 7 of the first run period
let ts = 1000e-9
let te = run_start + 7*slot - 2e-9
meas tran early_clk max v(clk_q) from=$&ts to=$&te
let clkq_bad = early_clk gt half

* each run period: duty, centring and the strobe
compose codes values 0 1 0 4 4 (-4) (-3) 3 (-1) 2 (-2)
let period = 0
let duty_err_slots = 0
let centre_err_ns = 0
let centre_skew_ns = 0
foreach name q0_first qp1 q0 qp4 qp4_again qm4 qm3 qp3 qm1 qp2_bubble qm2
  let q = codes[period]
  let t0 = run_start + 8*slot*period
  let t1 = t0 + 8*slot
  meas tran pavg avg v(pwm_p) from=$&t0 to=$&t1
  meas tran navg avg v(pwm_n) from=$&t0 to=$&t1
  let duty_p = pavg/vdd_logic
  let duty_n = navg/vdd_logic
  echo "duty_p_$name = $&duty_p"
  echo "duty_n_$name = $&duty_n"
  let duty_err_slots = max(duty_err_slots, abs(8*duty_p - (4 + q)))
  let duty_err_slots = max(duty_err_slots, abs(8*duty_n - (4 - q)))

  let ts = t0 + 5e-9
  let te = t1 - 5e-9
  let middle = t0 + 4*slot
  if abs(q) lt 4
    meas tran pr when v(pwm_p)=$&half rise=1 from=$&ts to=$&te
    meas tran pf when v(pwm_p)=$&half fall=1 from=$&ts to=$&te
    meas tran nr when v(pwm_n)=$&half rise=1 from=$&ts to=$&te
    meas tran nf when v(pwm_n)=$&half fall=1 from=$&ts to=$&te
    let centre_p = (pr + pf)/2 - middle
    let centre_n = (nr + nf)/2 - middle
    let centre_err_ns = max(centre_err_ns, 1e9*max(abs(centre_p), abs(centre_n)))
    let centre_skew_ns = max(centre_skew_ns, 1e9*abs(centre_p - centre_n))
  else
    if q gt 0
      meas tran gap min v(pwm_p) from=$&ts to=$&te
    else
      meas tran gap min v(pwm_n) from=$&ts to=$&te
    end
    if gap lt half
      let duty_err_slots = max(duty_err_slots, 8)
    end
  end

  let ts = t0 + 2e-9
  let te = t0 + 7*slot - 2e-9
  meas tran low_part max v(clk_q) from=$&ts to=$&te
  let ts = t0 + 7*slot + 2e-9
  let te = t1 - 2e-9
  meas tran high_part min v(clk_q) from=$&ts to=$&te
  let clkq_bad = clkq_bad + (low_part gt half) + (high_part lt half)
  let period = period + 1
end

* a full-scale period repeated must not dip at the boundary
let ts = run_start + 8*slot*3 + 5e-9
let te = run_start + 8*slot*5 - 5e-9
meas tran joined min v(pwm_p) from=$&ts to=$&te
let boundary_glitches = joined lt half

let trim_code = 4*(v(trim2)[length(v(trim2)) - 1] gt half) + 2*(v(trim1)[length(v(trim1)) - 1] gt half) + (v(trim0)[length(v(trim0)) - 1] gt half)
let chg_high = v(chg)[length(v(chg)) - 1] gt half

echo "duty_err_slots = $&duty_err_slots"
echo "centre_err_ns = $&centre_err_ns"
echo "centre_skew_ns = $&centre_skew_ns"
echo "clkq_bad = $&clkq_bad"
echo "boundary_glitches = $&boundary_glitches"
echo "trim_code = $&trim_code"
echo "chg_high = $&chg_high"

* analog cost of the run
let timepoints = length(time)
echo "timepoints = $&timepoints"
.endc
.end
