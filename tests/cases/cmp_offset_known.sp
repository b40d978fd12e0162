krimo flash comparator measurement: known answer, offsets and hysteresis of opposite signs

.param prior=-0.1
vdvdd dvdd 0 1.2
vcm cm 0 1.25
vhalf_p x2p_base cm 0.0625
vhalf_n cm x2n_source 0.0625
vprior x2p_source x2p_base pwl(0 {prior} 1220n {prior} 1220.1n 0)
rx2p x2p_source x2p 1k
rx2n x2n_source x2n 1k

* ideal quantizer: th4 switches 2 mV below t5 - t4, th7 3 mV above t8 - t1. The last decision,
* set by prior, moves th4 by +-0.5 mV and th7 by -+0.3 mV.
.subckt quantizer x2p x2n th4 th7 t4
vt1 t1 0 0.8125
vt5 t5 0 1.3125
vt8 t8 0 1.6875
b4 th4 0 v = (v(x2p) - v(x2n) > v(t5) - v(t4) - 2m + {5m*prior}) ? 1.2 : 0
b7 th7 0 v = (v(x2p) - v(x2n) > v(t8) - v(t1) + 3m - {3m*prior}) ? 1.2 : 0
.ends
vt4 tap4 0 1.1875
xquant x2p x2n th4 th7 tap4 quantizer

.include ../../benches/cmp_offset.inc
.end
