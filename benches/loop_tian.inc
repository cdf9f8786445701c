* loop gain by Tian's method
* needs sources Vip, Vin into brkp, brkn and Iip, Iin at AC 1, and hs (1 CM, -1 DM)
.control
* Set tian_ok before the runs, so that a failed step leaves it at 0 in the const plot.
let tian_ok = 0

* inject voltage
alter @iip[acmag] = 0
alter @iin[acmag] = 0
ac dec 40 10 10g
* keep the first plot's name to read its vectors later
set tian_run1 = "$curplot"
let vx1 = (v(brkp) + $hs*v(brkn))/2
let ix1 = (i(vip) + $hs*i(vin))/2

* inject current
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 10 10g
let vx2 = (v(brkp) + $hs*v(brkn))/2
let ix2 = (i(vip) + $hs*i(vin))/2

* combine both runs
let tl = -1/(1 - 1/(2*({$tian_run1}.ix1*vx2 - {$tian_run1}.vx1*ix2) + {$tian_run1}.vx1 + ix2))
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
let tl_re = real(tl)
let loop_gain = tl_re[0]
let tian_ok = length(tl_re) gt 1
if tian_ok = 0
  echo "loop_tian: the loop gain could not be computed: no figure"
else
echo "loop_gain = $&loop_gain"

* measure the phase margin
* T > 0 at low frequency is negative feedback. A loop gain not above 1 at 10 Hz gives
* pm_deg = 0.
if loop_gain > 1
  meas ac ugf_hz when tl_db=0 fall=1
  meas ac ph_ugf find tl_ph at=ugf_hz
  let ugf_mhz = ugf_hz/1e6
  let pm_deg = 180 + ph_ugf
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "loop_tian: the loop gain at 10 Hz is not above 1 with negative feedback: no phase margin"
  let pm_deg = 0
  echo "pm_deg = $&pm_deg"
end
end
.endc
