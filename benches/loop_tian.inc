* Loop gain by Tian's method: a voltage and a current injection at one break, two AC runs.
* Shared by the dmloop and cmloop benches and by the measurement's own test. The deck puts
* in each half of the loop a voltage source Vip / Vin from the driving node to the break
* node brkp / brkn (+ on x) and a current source Iip / Iin into brkp / brkn, all with AC magnitude 1,
* the n half's phase 0 (common mode) or 180 (differential), and sets the control variable hs
* to 1 (common mode) or -1 (differential) before this file. Half-circuit quantities:
*   vx = (v(brkp) + hs v(brkn)) / 2,  ix = (i(Vip) + hs i(Vin)) / 2,
*   T  = -1 / (1 - 1 / (2 (ix1 vx2 - vx1 ix2) + vx1 + ix2))
* (run 1: voltage injected, run 2: current injected). T > 0 at low frequency is negative
* feedback. Prints loop_gain (T at 10 Hz, signed), ugf_mhz and pm_deg = 180 + phase of T
* at |T| = 1; a loop with T < 0 at 10 Hz has no phase margin, and pm_deg = 0 says so.
.control
* tian_ok stays 0 (in the const plot) unless T was computed: a failed step prints no figure
let tian_ok = 0
alter @iip[acmag] = 0
alter @iin[acmag] = 0
ac dec 40 10 10g
set tian_run1 = "$curplot"
let vx1 = (v(brkp) + $hs*v(brkn))/2
let ix1 = (i(vip) + $hs*i(vin))/2
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 10 10g
let vx2 = (v(brkp) + $hs*v(brkn))/2
let ix2 = (i(vip) + $hs*i(vin))/2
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
