krimo ladder: tap errors and supply current, enabled and disabled

* supplies and enable
vref vref 0 {vref}
vss vss 0 0
ven en_source 0 pwl(0 0 0.1u 0 0.102u {vdd} 2u {vdd} 2.002u 0)
ren en_source en33 1k

xladder vref vss en33 t1 t2 t3 t4 t5 t6 t7 t8 krimo_ladder

* two comparator gates and their wiring on every tap
c1 t1 0 80f
c2 t2 0 80f
c3 t3 0 80f
c4 t4 0 80f
c5 t5 0 80f
c6 t6 0 80f
c7 t7 0 80f
c8 t8 0 80f

.control
save v(vref) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) i(vref)
tran 2n 4u

* taps against vref times (13 + 2k)/40
meas tran vref_v avg v(vref) from=1.8u to=1.9u
meas tran tap1 avg v(t1) from=1.8u to=1.9u
meas tran tap2 avg v(t2) from=1.8u to=1.9u
meas tran tap3 avg v(t3) from=1.8u to=1.9u
meas tran tap4 avg v(t4) from=1.8u to=1.9u
meas tran tap5 avg v(t5) from=1.8u to=1.9u
meas tran tap6 avg v(t6) from=1.8u to=1.9u
meas tran tap7 avg v(t7) from=1.8u to=1.9u
meas tran tap8 avg v(t8) from=1.8u to=1.9u
let err_t1_mv = (tap1 - vref_v*13/40)*1000
let err_t2_mv = (tap2 - vref_v*15/40)*1000
let err_t3_mv = (tap3 - vref_v*17/40)*1000
let err_t4_mv = (tap4 - vref_v*19/40)*1000
let err_t5_mv = (tap5 - vref_v*21/40)*1000
let err_t6_mv = (tap6 - vref_v*23/40)*1000
let err_t7_mv = (tap7 - vref_v*25/40)*1000
let err_t8_mv = (tap8 - vref_v*27/40)*1000
print err_t1_mv err_t2_mv err_t3_mv err_t4_mv err_t5_mv err_t6_mv err_t7_mv err_t8_mv

* supply current
meas tran i_on avg i(vref) from=1.8u to=1.9u
meas tran i_off avg i(vref) from=3.8u to=3.9u
let i_on_ua = -i_on*1e6
let i_off_ua = -i_off*1e6
print i_on_ua i_off_ua
shell tclsh $ROOT/scripts/run_cpu.tcl
.endc
.end
