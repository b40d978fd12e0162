Krimo code-to-PWM logic in d_cosim: hold, codes, centring and power-down

.include ../spice/krimo_logic.spice

vss vss 0 0
vdvdd dvdd 0 {dvdd}
vavdd avdd 0 {vdd}
vvref vref 0 {vref}

* 16 MHz clock, rising edges cross DVDD/2 at 16.125 ns + k * 62.5 ns
vclk clk_source 0 PULSE(0 {dvdd} 15.625n 1n 1n 30.25n 62.5n)
rclk clk_source clk 50

* en rises at 1 us, so the hold runs from clock 17 to clock 65 and run starts at 4078.625 ns
* en falls again at 9.7 us
ven en_source 0 PWL(0 0 1000n 0 1001n {dvdd} 9700n {dvdd} 9701n 0)
ren en_source en 500

* tune comparator answers
* The SAR decides at 2078.625, 2953.625 and 3828.625 ns: keep, drop, keep, so trim
* ends at 5. A pulse between two decisions must be ignored.
vtune tune_source 0 PWL(0 0 1900n 0 1901n {dvdd} 2200n {dvdd} 2201n 0 2400n 0 2401n {dvdd}
+ 2800n {dvdd} 2801n 0 3700n 0 3701n {dvdd} 3950n {dvdd} 3951n 0)
rtune tune_source tune 500

* thermometer codes
* All ones during the hold, which the first run period must ignore. Then one code per
* period, set 200 ns into the period before it plays: +1 0 +4 +4 -4 -3 +3 -1 +2 -2,
* where +2 comes with a bubble (th4 low, th6 high).
vth0 th0_source 0 PWL(0 {dvdd} 6278.625n {dvdd} 6279.625n 0 6778.625n 0 6779.625n {dvdd})
vth1 th1_source 0 PWL(0 {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd})
vth2 th2_source 0 PWL(0 {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd} 8778.625n {dvdd} 8779.625n 0)
vth3 th3_source 0 PWL(0 {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd} 7778.625n {dvdd} 7779.625n 0 8278.625n 0 8279.625n {dvdd} 8778.625n {dvdd} 8779.625n 0)
vth4 th4_source 0 PWL(0 {dvdd} 4778.625n {dvdd} 4779.625n 0 5278.625n 0 5279.625n {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd} 7778.625n {dvdd} 7779.625n 0)
vth5 th5_source 0 PWL(0 {dvdd} 4278.625n {dvdd} 4279.625n 0 5278.625n 0 5279.625n {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd} 7778.625n {dvdd} 7779.625n 0 8278.625n 0 8279.625n {dvdd} 8778.625n {dvdd} 8779.625n 0)
vth6 th6_source 0 PWL(0 {dvdd} 4278.625n {dvdd} 4279.625n 0 5278.625n 0 5279.625n {dvdd} 6278.625n {dvdd} 6279.625n 0 7278.625n 0 7279.625n {dvdd} 7778.625n {dvdd} 7779.625n 0 8278.625n 0 8279.625n {dvdd} 8778.625n {dvdd} 8779.625n 0)
vth7 th7_source 0 PWL(0 {dvdd} 4278.625n {dvdd} 4279.625n 0 5278.625n 0 5279.625n {dvdd} 6278.625n {dvdd} 6279.625n 0)
rth0 th0_source th0 1k
rth1 th1_source th1 1k
rth2 th2_source th2 1k
rth3 th3_source th3 1k
rth4 th4_source th4 1k
rth5 th5_source th5 1k
rth6 th6_source th6 1k
rth7 th7_source th7 1k

xdut clk en tune th0 th1 th2 th3 th4 th5 th6 th7 trim0 trim1 trim2 chg dis clk_t en_a rst clk_q
+ pwm_p pwm_n pwm_pb pwm_nb dvdd vss krimo_logic

* next stages
xrefp dvdd vref vss pwm_p pwm_p25 krimo_lsref
xrefn dvdd vref vss pwm_n pwm_n25 krimo_lsref
xrefpb dvdd vref vss pwm_pb pwm_pb25 krimo_lsref
xrefnb dvdd vref vss pwm_nb pwm_nb25 krimo_lsref
xupen dvdd avdd vss en_a en33 en33b krimo_lsup
xuprst dvdd avdd vss rst rst33 rst33b krimo_lsup
xupclk dvdd avdd vss clk_q clk33 clk33b krimo_lsup
xupchg dvdd avdd vss chg chg33 chg33b krimo_lsup
xupdis dvdd avdd vss dis dis33 dis33b krimo_lsup
xupclkt dvdd avdd vss clk_t clkt33 clkt33b krimo_lsup
xuptrim0 dvdd avdd vss trim0 trim33_0 trim33b_0 krimo_lsup
xuptrim1 dvdd avdd vss trim1 trim33_1 trim33b_1 krimo_lsup
xuptrim2 dvdd avdd vss trim2 trim33_2 trim33b_2 krimo_lsup

.control
save v(clk) v(en_a) v(rst) v(clk_q) v(pwm_p) v(pwm_n) v(pwm_pb) v(pwm_nb)
+ v(trim0) v(trim1) v(trim2) v(chg) v(dis) v(clk_t) v(dvdd)
tran 1n 10u 0 2n

let vdd_logic = mean(v(dvdd))
let half = vdd_logic/2
let slot = 62.5e-9
let hold_start = 1078.625e-9
let run_start = 4078.625e-9
let en_fall = 9700e-9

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
    let te = en_fall + 300e-9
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

* RC-tune SAR: three charges of 8 clocks from hold clocks 6, 20 and 34, each
* followed half a clock later by a strobe of one clock, the last one held until
* power-down, and dis low from each charge to its decision
let sar_bad = 0
let chg_err_clocks = 0
let clkt_err_clocks = 0
let dis_err_clocks = 0
let bit = 0
while bit lt 3
  let n = bit + 1
  let expect_rise = hold_start + (6 + 14*bit)*slot
  meas tran c_rise when v(chg)=$&half rise=$&n from=$&hold_start
  meas tran c_fall when v(chg)=$&half fall=$&n from=$&hold_start
  meas tran t_rise when v(clk_t)=$&half rise=$&n from=$&hold_start
  meas tran d_fall when v(dis)=$&half fall=$&n from=$&hold_start
  meas tran d_rise when v(dis)=$&half rise=$&n from=$&hold_start
  let chg_err_clocks = max(chg_err_clocks, abs(c_rise - expect_rise)/slot)
  let chg_err_clocks = max(chg_err_clocks, abs(c_fall - c_rise - 8*slot)/slot)
  let clkt_err_clocks = max(clkt_err_clocks, abs(t_rise - c_fall - slot/2)/slot)
  if bit lt 2
    meas tran t_fall when v(clk_t)=$&half fall=$&n from=$&hold_start
    let clkt_err_clocks = max(clkt_err_clocks, abs(t_fall - t_rise - slot)/slot)
  end
  let dis_err_clocks = max(dis_err_clocks, abs(d_fall - c_rise)/slot)
  let dis_err_clocks = max(dis_err_clocks, abs(d_rise - c_rise - 10*slot)/slot)
  let bit = bit + 1
end
let ts = hold_start + 48*slot
let te = en_fall
meas tran late_chg max v(chg) from=$&ts to=$&te
meas tran late_clkt min v(clk_t) from=$&ts to=$&te
meas tran late_dis min v(dis) from=$&ts to=$&te
let sar_bad = (late_chg gt half) + (late_clkt lt half) + (late_dis lt half)

* trim code in run and after power-down
let t_run = run_start + 1e-6
meas tran run_t0 find v(trim0) at=$&t_run
meas tran run_t1 find v(trim1) at=$&t_run
meas tran run_t2 find v(trim2) at=$&t_run
let trim_code = 4*(run_t2 gt half) + 2*(run_t1 gt half) + (run_t0 gt half)
let t_pd = en_fall + 200e-9
meas tran pd_t0 find v(trim0) at=$&t_pd
meas tran pd_t1 find v(trim1) at=$&t_pd
meas tran pd_t2 find v(trim2) at=$&t_pd
let trim_pd = 4*(pd_t2 gt half) + 2*(pd_t1 gt half) + (pd_t0 gt half)

echo "duty_err_slots = $&duty_err_slots"
echo "centre_err_ns = $&centre_err_ns"
echo "centre_skew_ns = $&centre_skew_ns"
echo "clkq_bad = $&clkq_bad"
echo "boundary_glitches = $&boundary_glitches"
echo "chg_err_clocks = $&chg_err_clocks"
echo "clkt_err_clocks = $&clkt_err_clocks"
echo "dis_err_clocks = $&dis_err_clocks"
echo "sar_bad = $&sar_bad"
echo "trim_code = $&trim_code"
echo "trim_pd = $&trim_pd"

* analog cost of the run
let timepoints = length(time)
echo "timepoints = $&timepoints"
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
