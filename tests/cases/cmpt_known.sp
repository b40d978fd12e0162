krimo tune comparator measurement: known answer, the falling decision is the slower

.param prior=-0.1
vavdd avdd 0 3.3
vdvdd dvdd 0 1.2
vavdd_cmp avdd_cmp 0 3.3
venb en33b 0 pwl(0 3.3 20n 3.3 20.5n 0 1200n 0 1200.5n 3.3)
vclk clk33 0 pulse(0 3.3 150n 0.5n 0.5n 62n 300n)

* tap at 1.1875 V with a 20 mV dip 30 ns after strobe 2
vt4 t4 0 pwl(0 1.1875 480n 1.1875 480.5n 1.1675 481.5n 1.1875)
vlevel level_base 0 1.1875
vprior level level_base pwl(0 {prior} 220n {prior} 220.1n 0)
rlevel level vrep 1k
crep vrep 0 1p

* ideal comparator: threshold 1.3 mV above the tap plus 0.5 mV times the sign of the last decision.
* While clk33 is high tune33 moves to the decision through 1k (rising) or 2k (falling) into 1 pF,
* it holds while clk33 is low, and en33b clears it. tune crosses DVDD/2 where tune33 crosses 1.9 V.
btarget target 0 v = (v(vrep) > v(t4) + 1.3m + {5m*prior}) ? 3.3 : 0
bq 0 tune33 i = (v(clk33) > 1.65) * (v(target) - v(tune33)) / ((v(target) > v(tune33)) ? 1k : 2k) - (v(en33b) > 1.65) * v(tune33) / 1k
ctune tune33 0 1p
btuneb tune33b 0 v = 3.3 - v(tune33)
btune tune 0 v = (v(tune33) - 0.5)*1.2/2.8
* 2 uA drawn while enabled
bload avdd_cmp 0 i = 2u*(v(en33b) < 1.65)

.include ../../benches/cmpt.inc
.end
