krimo bias start measurement: the enable case never starts

* enable case: ib1 never starts, vcm 0.8 us after enable
iib1s 0 nib1s 0
vib1_step nib1s 0 0
vvcms vcm_step 0 PWL(0 0 1u 0 1.8u 0 1.801u 1.25)
* short ramp: ib1 1.5 us after the ramp starts, vcm 2.0 us after
iib1r 0 nib1r PWL(0 0 1u 0 2.5u 0 2.501u 10u)
vib1_ramp nib1r 0 0
vvcmr vcm_ramp 0 PWL(0 0 1u 0 3.0u 0 3.001u 1.25)
* slow ramp: ib1 inside at 60 us, before the ramp ends; vcm 1.3 us after the end (101 us)
iib1l 0 nib1l PWL(0 0 1u 0 60u 0 60.001u 10u)
vib1_slow nib1l 0 0
vvcml vcm_slow 0 PWL(0 0 1u 0 102.3u 0 102.301u 1.25)
* dip: ib1 lost at 10.1 us and back 1.7 us after the dip ends (12.2 us); vcm never leaves
iib1d 0 nib1d PWL(0 0 1u 0 2u 0 2.001u 10u 10.1u 10u 10.101u 0 13.9u 0 13.901u 10u)
vib1_dip nib1d 0 0
vvcmd vcm_dip 0 PWL(0 0 1u 0 1.8u 0 1.801u 1.25)
* supplies: 30 uA on, 1 nA off
vavdd1 avdd1 0 PWL(0 3.3 6u 3.3 6.001u 3.3)
iavdd1 avdd1 0 PWL(0 30u 6u 30u 6.001u 1n)
vvref1 vref1 0 2.5
rvref1 vref1 0 1g

.include ../../benches/bias_start.inc
.end
