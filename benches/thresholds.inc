* Flash thresholds by bisection: offset_thK_mv and hysteresis_thK_mv for every comparator K in the
* lists after_high (descending) and after_low (ascending), which the deck sets before this file

* One strobe every 500 ns from 100 ns, x2 held at one level through each strobe: first +1 V, then a
* test level for each comparator of after_high, then -1 V, then one for each of after_low. Every
* comparator's last decision before its test is then known: high in the first half, low in the second.
* The strobes keep the macro's period because the taps recover from each kick with about 135 ns:
* at 200 ns th7 read 25 mV high, at 250 ns 21 mV and at 300 ns (the cmp_offset bench) 17 mV.
vcm cm 0 1.25
vclk clk_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 62n 500n)
rclk clk_source clk33 1k
.param l0=0 l1=0 l2=0 l3=0 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0 l10=0 l11=0 l12=0 l13=0 l14=0 l15=0 l16=0 l17=0
vx2p x2p_source cm pwl(0 {l0/2} 180n {l0/2} 180.5n {l1/2} 680n {l1/2} 680.5n {l2/2} 1180n {l2/2} 1180.5n {l3/2} 1680n
+ {l3/2} 1680.5n {l4/2} 2180n {l4/2} 2180.5n {l5/2} 2680n {l5/2} 2680.5n {l6/2} 3180n {l6/2} 3180.5n
+ {l7/2} 3680n {l7/2} 3680.5n {l8/2} 4180n {l8/2} 4180.5n {l9/2} 4680n {l9/2} 4680.5n {l10/2} 5180n
+ {l10/2} 5180.5n {l11/2} 5680n {l11/2} 5680.5n {l12/2} 6180n {l12/2} 6180.5n {l13/2} 6680n {l13/2}
+ 6680.5n {l14/2} 7180n {l14/2} 7180.5n {l15/2} 7680n {l15/2} 7680.5n {l16/2} 8180n {l16/2} 8180.5n
+ {l17/2})
vx2n cm x2n_source pwl(0 {l0/2} 180n {l0/2} 180.5n {l1/2} 680n {l1/2} 680.5n {l2/2} 1180n {l2/2} 1180.5n {l3/2} 1680n
+ {l3/2} 1680.5n {l4/2} 2180n {l4/2} 2180.5n {l5/2} 2680n {l5/2} 2680.5n {l6/2} 3180n {l6/2} 3180.5n
+ {l7/2} 3680n {l7/2} 3680.5n {l8/2} 4180n {l8/2} 4180.5n {l9/2} 4680n {l9/2} 4680.5n {l10/2} 5180n
+ {l10/2} 5180.5n {l11/2} 5680n {l11/2} 5680.5n {l12/2} 6180n {l12/2} 6180.5n {l13/2} 6680n {l13/2}
+ 6680.5n {l14/2} 7180n {l14/2} 7180.5n {l15/2} 7680n {l15/2} 7680.5n {l16/2} 8180n {l16/2} 8180.5n
+ {l17/2})
rx2p x2p_source x2p 1k
rx2n x2n_source x2n 1k

.control
save v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(dvdd) v(tap4)
save v(xquant.t1) v(xquant.t2) v(xquant.t3) v(xquant.t5) v(xquant.t6) v(xquant.t7) v(xquant.t8)

* taps as the comparators see them, from the operating point before the first strobe
tran 0.1n 95n 0 0.5n
meas tran t1_now find v(xquant.t1) at=90n
meas tran t2_now find v(xquant.t2) at=90n
meas tran t3_now find v(xquant.t3) at=90n
meas tran t4_now find v(tap4) at=90n
meas tran t5_now find v(xquant.t5) at=90n
meas tran t6_now find v(xquant.t6) at=90n
meas tran t7_now find v(xquant.t7) at=90n
meas tran t8_now find v(xquant.t8) at=90n
meas tran dvdd_now find v(dvdd) at=90n
let outer = t1_now - t8_now
let second = t2_now - t7_now
let third = t3_now - t6_now
let inner = t4_now - t5_now
set outer_text = "$&outer"
set second_text = "$&second"
set third_text = "$&third"
set inner_text = "$&inner"
set dvdd_text = "$&dvdd_now"
setplot const
let taps = vector(8)
let taps[0] = $outer_text
let taps[1] = $second_text
let taps[2] = $third_text
let taps[3] = $inner_text
let taps[4] = -$inner_text
let taps[5] = -$third_text
let taps[6] = -$second_text
let taps[7] = -$outer_text
let half_dvdd = $dvdd_text/2

* slots: the comparator each one tests (-1 for the two that set every latch), its level and
* the bracket of its bisection, 48 mV either side of the taps
let comparator = vector(18)*0 - 1
let level = vector(18)*0
let low = vector(18)*0
let high = vector(18)*0
let level[0] = 1
let slot = 1
foreach c $after_high
  let comparator[slot] = $c
  let low[slot] = taps[$c] - 0.048
  let high[slot] = taps[$c] + 0.048
  let slot = slot + 1
end
let last_high = slot - 1
let level[slot] = -1
let slot = slot + 1
foreach c $after_low
  let comparator[slot] = $c
  let low[slot] = taps[$c] - 0.048
  let high[slot] = taps[$c] + 0.048
  let slot = slot + 1
end
let slots = slot
let stop = 100n + (slots - 1)*500n + 56n

* six halvings leave a bracket of 1.5 mV
let first_low = low
let first_high = high
let step = 0
while step < 6
  foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    if $s < slots
      if comparator[$s] ge 0
        let level[$s] = (low[$s] + high[$s])/2
      end
      let value = level[$s]
      alterparam l$s = $&value
    end
  end
  reset
  tran 0.1n $&stop 0 0.5n
  set run = $curplot
  let decided = vector(18)*0
  foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    if $s < const.slots
      let tested = const.comparator[$s]
      if tested ge 0
        set tested_text = "$&tested"
        let read_time = 100n + $s*500n + 55n
        meas tran q_now find v(th$tested_text) at=read_time
        let decided[$s] = q_now gt const.half_dvdd
      end
    end
  end
  setplot const
  foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    if $s < slots
      if comparator[$s] ge 0
        let went_high = {$run}.decided[$s]
        if went_high
          let high[$s] = level[$s]
        else
          let low[$s] = level[$s]
        end
      end
    end
  end
  let step = step + 1
end

* offset: mean threshold against the taps; hysteresis: after a high decision less after a low one.
* A bracket that still holds one of its first ends never saw the threshold, and both read 1000.
let after_high = vector(8)*0
let after_low = vector(8)*0
let outside = vector(8)*0
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  if $s < slots
    if comparator[$s] ge 0
      let tested = comparator[$s]
      if (low[$s] le first_low[$s]) or (high[$s] ge first_high[$s])
        let outside[tested] = 1
      end
      if $s le last_high
        let after_high[tested] = (low[$s] + high[$s])/2
      else
        let after_low[tested] = (low[$s] + high[$s])/2
      end
    end
  end
end
foreach c $after_low
  let offset_th{$c}_mv = ((after_high[$c] + after_low[$c])/2 - taps[$c])*1000
  let hysteresis_th{$c}_mv = (after_high[$c] - after_low[$c])*1000
  if outside[$c]
    let offset_th{$c}_mv = 1000
    let hysteresis_th{$c}_mv = 1000
  end
  print offset_th{$c}_mv hysteresis_th{$c}_mv
end
.endc
