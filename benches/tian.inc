* Loop gain by Tian's method at the op/cp, on/cn and cmo/cmi breaks; prints ugb_mhz, pm_deg, cm_pm_deg
.control
save op on cmo vinjp#branch vinjn#branch vinjc#branch

* differential loop: voltage, then current injection
alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 40 1k 3g
let vx1 = (v(op) - v(on))/2
let ix1 = (i(vinjp) - i(vinjn))/2
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 40 1k 3g
let vx2 = (v(op) - v(on))/2
let ix2 = (i(vinjp) - i(vinjn))/2
alter iinjp acmag = 0
alter iinjn acmag = 0

* common-mode loop
alter vinjc acmag = 1
ac dec 40 1k 3g
let vx1 = v(cmo)
let ix1 = i(vinjc)
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 40 1k 3g
let vx2 = v(cmo)
let ix2 = i(vinjc)

* Tian: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))
let tdm = -1/(1 - 1/(2*(ac1.ix1*ac2.vx2 - ac1.vx1*ac2.ix2) + ac1.vx1 + ac2.ix2))
let tcm = -1/(1 - 1/(2*(ac3.ix1*vx2 - ac3.vx1*ix2) + ac3.vx1 + ix2))
let dm_db = db(tdm)
let dm_deg = 180/pi*ph(tdm)
let cm_db = db(tcm)
let cm_deg = 180/pi*ph(tcm)

* crossings, with sentinels when there is none
let ugb = -1
let dm_cross = 0
let cm_ugb = -1
let cm_cross = 0
meas ac ugb when dm_db=0 fall=1
meas ac dm_cross find dm_deg when dm_db=0 fall=1
meas ac cm_ugb when cm_db=0 fall=1
meas ac cm_cross find cm_deg when cm_db=0 fall=1
if ugb > 0
  let ugb_mhz = ugb/1e6
  let pm_deg = 180 - abs(dm_cross)
else
  let ugb_mhz = -1
  let pm_deg = -1
end
if cm_ugb > 0
  let cm_pm_deg = 180 - abs(cm_cross)
  let cm_ugb_mhz = cm_ugb/1e6
else
  let cm_pm_deg = -1
  let cm_ugb_mhz = -1
end
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm loop unity gain at $&cm_ugb_mhz MHz"
.endc
