krimo flash threshold measurement: known answer on an ideal latched quantizer

* Comparator k decides high when x2 lies above its taps plus its offset, plus half its hysteresis
* after a high decision and less half of it after a low one. The flip-flop holds each decision
* from one strobe to the next. th4: -2 mV and +3 mV, th7: +5 mV and -2 mV.
.param vdd=3.3
vdvdd dvdd 0 1.2

.subckt slice x2p x2n rp rn clk q offset=0 hysteresis=0
bd d 0 v = (v(x2p) - v(x2n) > v(rp) - v(rn) + {offset} + {hysteresis}*(v(q) > 0.6 ? 0.5 : -0.5)) ? 1.2 : 0
ain [d clk] [dd dclk] in_bridge
.model in_bridge adc_bridge in_low=0.6 in_high=0.6
aff dd dclk low low dq dqb flop
.model flop d_dff clk_delay=1n
alow low pull_down
.model pull_down d_pulldown
aout [dq] [q] out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1.2
.ends

.subckt quantizer x2p x2n clk33 th0 th1 th2 th3 th4 th5 th6 th7 tap4
vt1 t1 0 0.8125
vt2 t2 0 0.9375
vt3 t3 0 1.0625
vt4 tap4 0 1.1875
vt5 t5 0 1.3125
vt6 t6 0 1.4375
vt7 t7 0 1.5625
vt8 t8 0 1.6875
xs4 x2p x2n t5 tap4 clk33 th4 slice offset=-2m hysteresis=3m
xs7 x2p x2n t8 t1 clk33 th7 slice offset=5m hysteresis=-2m
.ends
xquant x2p x2n clk33 th0 th1 th2 th3 th4 th5 th6 th7 tap4 quantizer

.control
set after_high = ( 7 4 )
set after_low = ( 4 7 )
.endc
.include ../../benches/thresholds.inc
.end
