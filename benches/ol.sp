misfold ol: open-loop gain and bandwidth
.param ac_dm = 1
.include $ROOT/spice/misfold_core.spice
.include $ROOT/benches/ota_config.inc
.option method=gear reltol=1e-4
.save v(op) v(on) v(vref)
.control
set num_threads=1

* keep the operating point
op
write ol.raw v(op) v(on) v(vref)

* add the AC run
set appendwrite
ac dec 40 1 10g
write ol.raw v(op) v(on)
.endc
.end
