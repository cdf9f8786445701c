misfold coreol: open-loop DC gain of the drawn core, OTA configuration
* Row core_dc_gain (coreol.gain_db), at Vref 0.55 and 0.60 V, on the extracted core. The bias
* generator, trim DAC and comparator around it are their schematics.
.param ac_dm = 1
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_bias.spice
.include $ROOT/spice/misfold_trimdac.spice
.include $ROOT/spice/misfold_cmp.spice
.include $ROOT/benches/ota_config.inc
.option method=gear reltol=1e-4
.save v(op) v(on) v(vref)
.control
set num_threads=1
op
let vcm_mv = 1000*((v(op)+v(on))/2 - v(vref))
let vdiff_mv = 1000*(v(op)-v(on))
echo "coreol_op_cm_err_mv = $&vcm_mv"
echo "coreol_op_diff_mv = $&vdiff_mv"
ac dec 20 1 100k
let adb = db(v(op) - v(on))
meas ac gain_db find adb at=10
echo "gain_db = $&gain_db"
.endc
.end
