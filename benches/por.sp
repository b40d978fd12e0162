krimo power-on reset: release on both supplies, delay, re-arm after dips, follow and leakage

* one supply pair per case, so that currents and ramps stay apart
* DVDD cases, AVDD up from the start
* a: 1 us ramp, then a dip to 0.3 V for 2 us
vsupply_a dvdd_a 0 pwl(0 0 1u 0 2u {dvdd} 10u {dvdd} 10.1u 0.3 12.1u 0.3 12.2u {dvdd})
* b and c: 100 us and 100 ns ramps
vsupply_b dvdd_b 0 pwl(0 0 1u 0 101u {dvdd})
vsupply_c dvdd_c 0 pwl(0 0 1u 0 1.1u {dvdd})
* d: shallower dip, to 0.55 V; e: dip to 0.3 V with 10 us edges
vsupply_d dvdd_d 0 pwl(0 0 1u 0 2u {dvdd} 10u {dvdd} 10.1u 0.55 12.1u 0.55 12.2u {dvdd})
vsupply_e dvdd_e 0 pwl(0 0 1u 0 2u {dvdd} 20u {dvdd} 30u 0.3 32u 0.3 42u {dvdd})
vavdd_a avdd_a 0 {vdd}
vavdd_up avdd_up 0 {vdd}

* AVDD cases, DVDD up in 1 us from 1 us
* f: AVDD ramps in 1 us from 5 us; g: in 100 us from 2 us
* h: AVDD up in 1 us from 1 us, then at 1.0 V from 10.1 us to 12.1 us
* i: as h, with 10 us edges, at 1.0 V from 30 us to 32 us
vsupply_fhi dvdd_fhi 0 pwl(0 0 1u 0 2u {dvdd})
vsupply_g dvdd_g 0 pwl(0 0 1u 0 2u {dvdd})
vavdd_f avdd_f 0 pwl(0 0 5u 0 6u {vdd})
vavdd_g avdd_g 0 pwl(0 0 2u 0 102u {vdd})
vavdd_h avdd_h 0 pwl(0 0 1u 0 2u {vdd} 10u {vdd} 10.1u 1.0 12.1u 1.0 12.2u {vdd})
vavdd_i avdd_i 0 pwl(0 0 1u 0 2u {vdd} 20u {vdd} 30u 1.0 32u 1.0 42u {vdd})

* en tied high with DVDD, except a low pulse on case a from 6 us to 8 us
ven_a en_source_a 0 pwl(0 0 1u 0 2u {dvdd} 6u {dvdd} 6.0001u 0
+ 8u 0 8.0001u {dvdd} 10u {dvdd} 10.1u 0.3 12.1u 0.3 12.2u {dvdd})
ren_a en_source_a en_a 100
ren_b dvdd_b en_b 100
ren_c dvdd_c en_c 100
ren_d dvdd_d en_d 100
ren_e dvdd_e en_e 100
ren_fhi dvdd_fhi en_fhi 100
ren_g dvdd_g en_g 100

* one POR per case, each loaded by the logic input
xpor_a avdd_a dvdd_a 0 en_a en_q_a krimo_por
xpor_b avdd_up dvdd_b 0 en_b en_q_b krimo_por
xpor_c avdd_up dvdd_c 0 en_c en_q_c krimo_por
xpor_d avdd_up dvdd_d 0 en_d en_q_d krimo_por
xpor_e avdd_up dvdd_e 0 en_e en_q_e krimo_por
xpor_f avdd_f dvdd_fhi 0 en_fhi en_q_f krimo_por
xpor_g avdd_g dvdd_g 0 en_g en_q_g krimo_por
xpor_h avdd_h dvdd_fhi 0 en_fhi en_q_h krimo_por
xpor_i avdd_i dvdd_fhi 0 en_fhi en_q_i krimo_por
cload_a en_q_a 0 5f
cload_b en_q_b 0 5f
cload_c en_q_c 0 5f
cload_d en_q_d 0 5f
cload_e en_q_e 0 5f
cload_f en_q_f 0 5f
cload_g en_q_g 0 5f
cload_h en_q_h 0 5f
cload_i en_q_i 0 5f

.control
save v(dvdd_a) v(dvdd_b) v(dvdd_c) v(dvdd_d) v(dvdd_e) v(en_a)
+ v(avdd_f) v(avdd_g) v(avdd_h) v(avdd_i)
+ v(en_q_a) v(en_q_b) v(en_q_c) v(en_q_d) v(en_q_e) v(en_q_f) v(en_q_g) v(en_q_h) v(en_q_i)
+ i(vsupply_a) i(vavdd_a) i(vsupply_g)
tran 5n 104u

meas tran full find v(dvdd_a) at=5u
let half = full/2
let low = 0.2

* Crossings of en_q are taken from the samples, because a measure that finds nothing
* voids the run. Each is the first sample past the level after a given time, or 1 s
* when there is none.
let never = 1

* release on the three DVDD ramps
meas tran pass_a when v(dvdd_a)=0.8 rise=1
meas tran pass_b when v(dvdd_b)=0.8 rise=1
meas tran pass_c when v(dvdd_c)=0.8 rise=1
let rise_a = vecmin(time + never*(1 - (v(en_q_a) gt half)))
let rise_b = vecmin(time + never*(1 - (v(en_q_b) gt half)))
let rise_c = vecmin(time + never*(1 - (v(en_q_c) gt half)))
let release_v = -1
let release_v_1us = -1
if rise_b lt never
  meas tran release_v find v(dvdd_b) at=$&rise_b
end
if rise_a lt never
  meas tran release_v_1us find v(dvdd_a) at=$&rise_a
end
let release_delay_1us_ns = 1e9*(rise_a - pass_a)
let release_delay_100us_ns = 1e9*(rise_b - pass_b)
let release_delay_100ns_ns = 1e9*(rise_c - pass_c)
let release_delay_ns = min(min(release_delay_1us_ns, release_delay_100us_ns), release_delay_100ns_ns)

* en_q must stay low below 0.8 V of DVDD
meas tran early_a max v(en_q_a) from=0 to=$&pass_a
meas tran early_b max v(en_q_b) from=0 to=$&pass_b
meas tran early_c max v(en_q_c) from=0 to=$&pass_c
let early_max_v = max(max(early_a, early_b), early_c)
print release_v release_v_1us release_delay_ns release_delay_100ns_ns release_delay_1us_ns release_delay_100us_ns early_max_v

* release on the two AVDD ramps: en_q must stay low below 2.5 V of AVDD
meas tran pass_f when v(avdd_f)=2.5 rise=1
meas tran pass_g when v(avdd_g)=2.5 rise=1
let rise_f = vecmin(time + never*(1 - (v(en_q_f) gt half)))
let rise_g = vecmin(time + never*(1 - (v(en_q_g) gt half)))
let release_avdd_1us_v = -1
let release_avdd_100us_v = -1
if rise_f lt never
  meas tran release_avdd_1us_v find v(avdd_f) at=$&rise_f
end
if rise_g lt never
  meas tran release_avdd_100us_v find v(avdd_g) at=$&rise_g
end
let release_delay_avdd_1us_ns = 1e9*(rise_f - pass_f)
meas tran early_f max v(en_q_f) from=0 to=$&pass_f
meas tran early_g max v(en_q_g) from=0 to=$&pass_g
let early_avdd_max_v = max(early_f, early_g)
print release_avdd_1us_v release_avdd_100us_v release_delay_avdd_1us_ns early_avdd_max_v

* follow en after release, 50 % to 50 %
let en_fall = vecmin(time + never*(1 - (v(en_a) lt half)*(time gt 5u)))
let q_fall = vecmin(time + never*(1 - (v(en_q_a) lt half)*(time gt 5u)))
let en_rise = vecmin(time + never*(1 - (v(en_a) gt half)*(time gt 7u)))
let q_rise = vecmin(time + never*(1 - (v(en_q_a) gt half)*(time gt 7u)))
let follow_fall_ns = 1e9*(q_fall - en_fall)
let follow_rise_ns = 1e9*(q_rise - en_rise)
let follow_ns = max(follow_fall_ns, follow_rise_ns)
print follow_ns follow_fall_ns follow_rise_ns

* static current with en high, then low, from DVDD and from AVDD
meas tran supply_high avg i(vsupply_a) from=4u to=5.9u
meas tran supply_low avg i(vsupply_a) from=7u to=7.9u
meas tran avdd_high avg i(vavdd_a) from=4u to=5.9u
meas tran avdd_low avg i(vavdd_a) from=7u to=7.9u
let i_static_high_ua = 1e6*abs(supply_high)
let i_static_low_ua = 1e6*abs(supply_low)
let i_static_ua = max(i_static_high_ua, i_static_low_ua)
let i_avdd_high_na = 1e9*abs(avdd_high)
let i_avdd_low_na = 1e9*abs(avdd_low)
let i_avdd_na = max(i_avdd_high_na, i_avdd_low_na)
print i_static_ua i_static_high_ua i_static_low_ua i_avdd_na i_avdd_high_na i_avdd_low_na

* DVDD current while AVDD is still low, which holds the DVDD detector armed
meas tran waiting avg i(vsupply_g) from=20u to=40u
let i_dvdd_armed_ua = 1e6*abs(waiting)
print i_dvdd_armed_ua

* re-arm after the DVDD dips: en_q must be low when DVDD is back at 0.8 V, and
* 150 ns later, and must rise again
meas tran back_a when v(dvdd_a)=0.8 rise=2
meas tran back_d when v(dvdd_d)=0.8 rise=2
meas tran back_e when v(dvdd_e)=0.8 rise=2
let later_a = back_a + 150n
let later_d = back_d + 150n
let later_e = back_e + 150n
meas tran hold_a find v(en_q_a) at=$&back_a
meas tran hold_d find v(en_q_d) at=$&back_d
meas tran hold_e find v(en_q_e) at=$&back_e
meas tran held_a find v(en_q_a) at=$&later_a
meas tran held_d find v(en_q_d) at=$&later_d
meas tran held_e find v(en_q_e) at=$&later_e
let again_a = vecmin(time + never*(1 - (v(en_q_a) gt half)*(time gt later_a)))
let again_d = vecmin(time + never*(1 - (v(en_q_d) gt half)*(time gt later_d)))
let again_e = vecmin(time + never*(1 - (v(en_q_e) gt half)*(time gt later_e)))
let refire = (hold_a lt low) and (held_a lt low) and (again_a lt never)
let refire_055 = (hold_d lt low) and (held_d lt low) and (again_d lt never)
let refire_slow = (hold_e lt low) and (held_e lt low) and (again_e lt never)
let refire_delay_ns = -1
if refire
  let refire_delay_ns = 1e9*(again_a - back_a)
end
print refire refire_delay_ns refire_055 refire_slow

* re-arm after the AVDD dips: en_q must fall, be low when AVDD is back at 2.5 V and
* 150 ns later, and rise again
meas tran gone_h when v(avdd_h)=2.5 fall=1
meas tran back_h when v(avdd_h)=2.5 rise=2
meas tran back_i when v(avdd_i)=2.5 rise=2
let later_h = back_h + 150n
let later_i = back_i + 150n
meas tran hold_h find v(en_q_h) at=$&back_h
meas tran hold_i find v(en_q_i) at=$&back_i
meas tran held_h find v(en_q_h) at=$&later_h
meas tran held_i find v(en_q_i) at=$&later_i
let drop_h = vecmin(time + never*(1 - (v(en_q_h) lt half)*(time gt gone_h)))
let drop_i = vecmin(time + never*(1 - (v(en_q_i) lt half)*(time gt 20u)))
let again_h = vecmin(time + never*(1 - (v(en_q_h) gt half)*(time gt later_h)))
let again_i = vecmin(time + never*(1 - (v(en_q_i) gt half)*(time gt later_i)))
let refire_avdd = (drop_h lt back_h) and (hold_h lt low) and (held_h lt low) and (again_h lt never)
let refire_avdd_slow = (drop_i lt back_i) and (hold_i lt low) and (held_i lt low) and (again_i lt never)
let refire_avdd_fall_ns = 1e9*(drop_h - gone_h)
let refire_avdd_delay_ns = -1
if refire_avdd
  let refire_avdd_delay_ns = 1e9*(again_h - back_h)
end
let refire_avdd_slow_v = -1
if drop_i lt back_i
  meas tran refire_avdd_slow_v find v(avdd_i) at=$&drop_i
end
print refire_avdd refire_avdd_fall_ns refire_avdd_delay_ns refire_avdd_slow refire_avdd_slow_v
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
