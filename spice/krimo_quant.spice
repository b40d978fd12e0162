* krimo_quant: nine-level flash quantizer, ladder taps against x2 by dual difference

* th[k] is high when x2 = xp - xn lies above threshold k:
*   -7u -5u -3u -1u +1u +3u +5u +7u with u = 125 mV
.subckt krimo_quant xp xn clk33 en33 en33b th0 th1 th2 th3 th4 th5 th6 th7 tap4 avdd dvdd vref vss
xladder vref vss en33 t1 t2 t3 tap4 t5 t6 t7 t8 krimo_ladder

* x2 through its filter, so that the strobes kick it as they kick the taps
xqin xp xn xqp xqn vss krimo_qin

* comparators, rp - rn is the threshold
xcmp0 avdd vss clk33 en33b xqp xqn t1 t8 q0 qb0 krimo_cmp
xcmp1 avdd vss clk33 en33b xqp xqn t2 t7 q1 qb1 krimo_cmp
xcmp2 avdd vss clk33 en33b xqp xqn t3 t6 q2 qb2 krimo_cmp
xcmp3 avdd vss clk33 en33b xqp xqn tap4 t5 q3 qb3 krimo_cmp
xcmp4 avdd vss clk33 en33b xqp xqn t5 tap4 q4 qb4 krimo_cmp
xcmp5 avdd vss clk33 en33b xqp xqn t6 t3 q5 qb5 krimo_cmp
xcmp6 avdd vss clk33 en33b xqp xqn t7 t2 q6 qb6 krimo_cmp
xcmp7 avdd vss clk33 en33b xqp xqn t8 t1 q7 qb7 krimo_cmp

* down to the logic's rail
xdn0 avdd dvdd vss q0 th0 krimo_lsdn
xdn1 avdd dvdd vss q1 th1 krimo_lsdn
xdn2 avdd dvdd vss q2 th2 krimo_lsdn
xdn3 avdd dvdd vss q3 th3 krimo_lsdn
xdn4 avdd dvdd vss q4 th4 krimo_lsdn
xdn5 avdd dvdd vss q5 th5 krimo_lsdn
xdn6 avdd dvdd vss q6 th6 krimo_lsdn
xdn7 avdd dvdd vss q7 th7 krimo_lsdn

* estimated wire loads: taps run past all eight comparators
xwt1 t1 vss cparasitic c=40f
xwt2 t2 vss cparasitic c=40f
xwt3 t3 vss cparasitic c=40f
xwt4 tap4 vss cparasitic c=40f
xwt5 t5 vss cparasitic c=40f
xwt6 t6 vss cparasitic c=40f
xwt7 t7 vss cparasitic c=40f
xwt8 t8 vss cparasitic c=40f
xwq0 q0 vss cparasitic c=5f
xwq1 q1 vss cparasitic c=5f
xwq2 q2 vss cparasitic c=5f
xwq3 q3 vss cparasitic c=5f
xwq4 q4 vss cparasitic c=5f
xwq5 q5 vss cparasitic c=5f
xwq6 q6 vss cparasitic c=5f
xwq7 q7 vss cparasitic c=5f
.ends krimo_quant
