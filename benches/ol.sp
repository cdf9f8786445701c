misfold ol: open-loop gain and bandwidth
.param ac_dm = 1
.include $ROOT/spice/misfold_core.spice
.include $ROOT/benches/ota_config.inc
.option method=gear reltol=1e-4
.save v(op) v(on) v(vref)
.control
set num_threads=1

* check the operating point
op
let vcm_mv = 1000*((v(op)+v(on))/2 - v(vref))
let vdiff_mv = 1000*(v(op)-v(on))
echo "ol_op_cm_err_mv = $&vcm_mv"
echo "ol_op_diff_mv = $&vdiff_mv"

* measure gain and UGB
ac dec 40 1 10g
let adm = v(op) - v(on)
let adb = db(adm)
meas ac gain_db find adb at=10
meas ac ugb_hz when adb=0 fall=1
let ph = 180/pi*cph(adm)
meas ac ph_ugb find ph at=ugb_hz
let ugb_mhz = ugb_hz/1e6
let ol_pm_deg = 180 + ph_ugb
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "ol_pm_deg = $&ol_pm_deg"
.endc
.end
