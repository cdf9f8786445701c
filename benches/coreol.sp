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

* keep the operating point
op
write coreol.raw v(op) v(on) v(vref)

* add the AC run
set appendwrite
ac dec 20 1 100k
write coreol.raw v(op) v(on)
.endc
.end
