krimo comparator: 1 mV resolution over the input range, decision time, disabled state and current

vss vss 0 0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* strobe: 62.5 ns high every 500 ns, first at 400 ns, the last at 5.4 us
vclk clk_source 0 pulse(0 {vdd} 400n 0.2n 0.2n 62.3n 500n)
rclk clk_source clk33 50
ven en_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 5.55u 0 5.5502u {vdd})
ren en_source en33b 1k

* one input set per strobe, changed 300 ns ahead of it, both pairs at a 1.25 V common mode
*   strobe       0     1     2     3     4     5     6     7     8     9    10
*   xp - xn    126   124   376   374   876   874  -874  -876  -124  -126  -124 mV
*   rp - rn    125   125   375   375   875   875  -875  -875  -125  -125  -125 mV
*   q            1     0     1     0     1     0     1     0     1     0     1
* en33b rises after strobe 10, so the forced state is entered from q high.
vxp xp_source 0 pwl(0 1.313 600n 1.313 601n 1.312 1100n 1.312 1101n 1.438 1600n 1.438 1601n 1.437
+ 2100n 1.437 2101n 1.688 2600n 1.688 2601n 1.687 3100n 1.687 3101n 0.813 3600n 0.813 3601n 0.812
+ 4100n 0.812 4101n 1.188 4600n 1.188 4601n 1.187 5100n 1.187 5101n 1.188)
vxn xn_source 0 pwl(0 1.187 600n 1.187 601n 1.188 1100n 1.188 1101n 1.062 1600n 1.062 1601n 1.063
+ 2100n 1.063 2101n 0.812 2600n 0.812 2601n 0.813 3100n 0.813 3101n 1.687 3600n 1.687 3601n 1.688
+ 4100n 1.688 4101n 1.312 4600n 1.312 4601n 1.313 5100n 1.313 5101n 1.312)
vrp rp_source 0 pwl(0 1.3125 600n 1.3125 601n 1.3125 1100n 1.3125 1101n 1.4375 1600n 1.4375 1601n
+ 1.4375 2100n 1.4375 2101n 1.6875 2600n 1.6875 2601n 1.6875 3100n 1.6875 3101n 0.8125 3600n 0.8125
+ 3601n 0.8125 4100n 0.8125 4101n 1.1875 4600n 1.1875 4601n 1.1875)
vrn rn_source 0 pwl(0 1.1875 600n 1.1875 601n 1.1875 1100n 1.1875 1101n 1.0625 1600n 1.0625 1601n
+ 1.0625 2100n 1.0625 2101n 0.8125 2600n 0.8125 2601n 0.8125 3100n 0.8125 3101n 1.6875 3600n 1.6875
+ 3601n 1.6875 4100n 1.6875 4101n 1.3125 4600n 1.3125 4601n 1.3125)
rxp xp_source xp 1k
rxn xn_source xn 1k
rrp rp_source rp 1k
rrn rn_source rn 1k

xcmp avdd vss clk33 en33b xp xn rp rn q qb krimo_cmp
xshift avdd dvdd vss q q_logic krimo_lsdn
cqb qb 0 20f
xload q_load q_logic dvdd vss sg13g2_buf_1

.control
save v(clk33) v(q) v(qb) v(xp) v(xn) v(avdd) i(vavdd)
tran 0.05n 5.85u

meas tran avdd_level find v(avdd) at=10n
let half = avdd_level/2

* the latched result a little after each strobe
let expected = vector(11)
let expected = expected - 2*floor(expected/2)
let expected = 1 - expected
let k = 0
let passes = 0
while k < 11
  let sample_time = 400n + k*500n + 100n
  meas tran q_now find v(q) at=sample_time
  meas tran qb_now find v(qb) at=sample_time
  let got = (q_now gt half) and (qb_now lt half)
  let inverse = (q_now lt half) and (qb_now gt half)
  if (expected[k] eq 1) and got
    let passes = passes + 1
  end
  if (expected[k] eq 0) and inverse
    let passes = passes + 1
  end
  let k = k + 1
end
let cmp_pass = passes
let cmp_fail = 11 - passes
print cmp_pass cmp_fail

* decision time at 1 mV: strobe 0 raises q, strobe 1 lowers it
let dec_rise = -1
let dec_fall = -1
meas tran dec_rise trig v(clk33) val=half rise=1 targ v(q) val=half rise=1
meas tran dec_fall trig v(clk33) val=half rise=2 targ v(q) val=half fall=1
let t_dec_rise_ns = dec_rise*1e9
let t_dec_fall_ns = dec_fall*1e9
let t_dec_ns = t_dec_rise_ns
if t_dec_fall_ns gt t_dec_rise_ns
  let t_dec_ns = t_dec_fall_ns
end
if (dec_rise le 0) or (dec_fall le 0)
  let t_dec_ns = 1000
end
print t_dec_rise_ns t_dec_fall_ns t_dec_ns

* forced state before the first strobe and after en33b rises
meas tran q_start find v(q) at=390n
meas tran qb_start find v(qb) at=390n
meas tran q_disabled find v(q) at=5.8u
meas tran qb_disabled find v(qb) at=5.8u
print q_start qb_start q_disabled qb_disabled

* supply current: enabled between strobes, then disabled
meas tran i_idle avg i(vavdd) from=5.1u to=5.3u
meas tran i_disabled avg i(vavdd) from=5.65u to=5.85u
let i_idle_ua = -i_idle*1e6
let i_off_ua = -i_disabled*1e6
print i_idle_ua i_off_ua
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
