* Open-loop DC gain and output swing of the OTA in the instance named by ota: a0_db, swing_v
* The servo's target vswing pushes op - on out from zero, one way and then the other. The gain is
* d(op - on)/d(vgp - vgn) along each sweep, and the swing is where it has fallen to half its value
* at zero, the smaller of the two sides; -1 when a side never gets there.
.control
save v(op) v(on) v({$ota}.vgp) v({$ota}.vgn)
setplot const
let swing_sides = vector(2)
let gain_sides = vector(2)
let side = 0
foreach stop 3.3 -3.3
  set increment = 0.01
  if $stop < 0
    set increment = -0.01
  end
  dc vswing 0 $stop $increment
  let out = v(op) - v(on)
  let gain = abs(deriv(out)/deriv(v({$ota}.vgp) - v({$ota}.vgn)))
  let start_gain = gain[1]
  let excess = gain/start_gain - 0.5
  let crossing = 1000
  meas dc crossing find out when excess=0 fall=1
  set gain_text = "$&start_gain"
  set swing_text = "$&crossing"
  setplot const
  let gain_sides[side] = $gain_text
  let swing_sides[side] = abs($swing_text)
  if $swing_text eq 1000
    let swing_sides[side] = -1
  end
  let side = side + 1
end
let a0_db = 20*log10((gain_sides[0] + gain_sides[1])/2)
let swing_v = swing_sides[0]
if swing_sides[1] lt swing_v
  let swing_v = swing_sides[1]
end
if (swing_sides[0] lt 0) or (swing_sides[1] lt 0)
  let swing_v = -1
end
echo "a0_db = $&a0_db"
echo "swing_v = $&swing_v"
.endc
