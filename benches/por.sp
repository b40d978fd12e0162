krimo power-on reset: release, delay, re-arm, follow and leakage

* one supply per case, so that currents and ramps stay apart
* a: 1 us ramp, then a dip to 0.3 V for 2 us
vsupply_a dvdd_a 0 pwl(0 0 1u 0 2u {dvdd} 10u {dvdd} 10.1u 0.3 12.1u 0.3 12.2u {dvdd})
* b and c: 100 us and 100 ns ramps
vsupply_b dvdd_b 0 pwl(0 0 1u 0 101u {dvdd})
vsupply_c dvdd_c 0 pwl(0 0 1u 0 1.1u {dvdd})
* d: shallower dip, to 0.55 V; e: dip to 0.3 V with 10 us edges
vsupply_d dvdd_d 0 pwl(0 0 1u 0 2u {dvdd} 10u {dvdd} 10.1u 0.55 12.1u 0.55 12.2u {dvdd})
vsupply_e dvdd_e 0 pwl(0 0 1u 0 2u {dvdd} 20u {dvdd} 30u 0.3 32u 0.3 42u {dvdd})

* en tied high with DVDD, except a low pulse on case a from 6 us to 8 us
ven_a en_source_a 0 pwl(0 0 1u 0 2u {dvdd} 6u {dvdd} 6.0001u 0
+ 8u 0 8.0001u {dvdd} 10u {dvdd} 10.1u 0.3 12.1u 0.3 12.2u {dvdd})
ren_a en_source_a en_a 100
ren_b dvdd_b en_b 100
ren_c dvdd_c en_c 100
ren_d dvdd_d en_d 100
ren_e dvdd_e en_e 100

* one POR per case, each loaded by the logic input
xpor_a dvdd_a 0 en_a en_q_a krimo_por
xpor_b dvdd_b 0 en_b en_q_b krimo_por
xpor_c dvdd_c 0 en_c en_q_c krimo_por
xpor_d dvdd_d 0 en_d en_q_d krimo_por
xpor_e dvdd_e 0 en_e en_q_e krimo_por
cload_a en_q_a 0 5f
cload_b en_q_b 0 5f
cload_c en_q_c 0 5f
cload_d en_q_d 0 5f
cload_e en_q_e 0 5f

.control
save v(dvdd_a) v(dvdd_b) v(dvdd_c) v(dvdd_d) v(dvdd_e) v(en_a)
+ v(en_q_a) v(en_q_b) v(en_q_c) v(en_q_d) v(en_q_e) i(vsupply_a)
tran 5n 104u

meas tran full find v(dvdd_a) at=5u
let half = full/2
let low = 0.2

* release on the three ramps
let pass_a = 1
let pass_b = 1
let pass_c = 1
let rise_a = 1
let rise_b = 1
let rise_c = 1
meas tran pass_a when v(dvdd_a)=0.8 rise=1
meas tran pass_b when v(dvdd_b)=0.8 rise=1
meas tran pass_c when v(dvdd_c)=0.8 rise=1
meas tran rise_a when v(en_q_a)=half rise=1
meas tran rise_b when v(en_q_b)=half rise=1
meas tran rise_c when v(en_q_c)=half rise=1
let release_v = -1
let release_v_1us = -1
meas tran release_v find v(dvdd_b) when v(en_q_b)=half rise=1
meas tran release_v_1us find v(dvdd_a) when v(en_q_a)=half rise=1
let release_delay_1us_ns = 1e9*(rise_a - pass_a)
let release_delay_100us_ns = 1e9*(rise_b - pass_b)
let release_delay_100ns_ns = 1e9*(rise_c - pass_c)
let release_delay_ns = min(min(release_delay_1us_ns, release_delay_100us_ns), release_delay_100ns_ns)

* en_q must stay low below 0.8 V; 1000 flags a missing crossing
let early_a = 1000
let early_b = 1000
let early_c = 1000
meas tran early_a max v(en_q_a) from=0 to=$&pass_a
meas tran early_b max v(en_q_b) from=0 to=$&pass_b
meas tran early_c max v(en_q_c) from=0 to=$&pass_c
let early_max_v = max(max(early_a, early_b), early_c)
print release_v release_v_1us release_delay_ns release_delay_100ns_ns release_delay_1us_ns release_delay_100us_ns early_max_v

* follow en after release, 50 % to 50 %
let follow_fall = 1
let follow_rise = 1
meas tran follow_fall trig v(en_a) val=half fall=1 targ v(en_q_a) val=half fall=1
meas tran follow_rise trig v(en_a) val=half rise=2 targ v(en_q_a) val=half rise=2
let follow_fall_ns = 1e9*follow_fall
let follow_rise_ns = 1e9*follow_rise
let follow_ns = max(follow_fall_ns, follow_rise_ns)
print follow_ns follow_fall_ns follow_rise_ns

* static current with en high, then low
let supply_high = 1
let supply_low = 1
meas tran supply_high avg i(vsupply_a) from=4u to=5.9u
meas tran supply_low avg i(vsupply_a) from=7u to=7.9u
let i_static_high_ua = 1e6*abs(supply_high)
let i_static_low_ua = 1e6*abs(supply_low)
let i_static_ua = max(i_static_high_ua, i_static_low_ua)
print i_static_ua i_static_high_ua i_static_low_ua

* re-arm after the dips: en_q must be low when DVDD is back at 0.8 V, and
* 150 ns later, and must rise again
let back_a = 1
let back_d = 1
let back_e = 1
meas tran back_a when v(dvdd_a)=0.8 rise=2
meas tran back_d when v(dvdd_d)=0.8 rise=2
meas tran back_e when v(dvdd_e)=0.8 rise=2
let later_a = back_a + 150n
let later_d = back_d + 150n
let later_e = back_e + 150n
let hold_a = 1000
let hold_d = 1000
let hold_e = 1000
let held_a = 1000
let held_d = 1000
let held_e = 1000
meas tran hold_a find v(en_q_a) at=$&back_a
meas tran hold_d find v(en_q_d) at=$&back_d
meas tran hold_e find v(en_q_e) at=$&back_e
meas tran held_a find v(en_q_a) at=$&later_a
meas tran held_d find v(en_q_d) at=$&later_d
meas tran held_e find v(en_q_e) at=$&later_e
let again_a = 0
let again_d = 0
let again_e = 0
meas tran again_a when v(en_q_a)=half rise=1 from=$&later_a
meas tran again_d when v(en_q_d)=half rise=1 from=$&later_d
meas tran again_e when v(en_q_e)=half rise=1 from=$&later_e
let refire = (hold_a lt low) and (held_a lt low) and (again_a gt 0)
let refire_055 = (hold_d lt low) and (held_d lt low) and (again_d gt 0)
let refire_slow = (hold_e lt low) and (held_e lt low) and (again_e gt 0)
let refire_delay_ns = -1
if refire
  let refire_delay_ns = 1e9*(again_a - back_a)
end
print refire refire_delay_ns refire_055 refire_slow
.endc
.end
