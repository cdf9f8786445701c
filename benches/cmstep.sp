misfold cmstep: output common-mode settling
.param ac_dm = 0
.include $ROOT/spice/misfold_core.spice
.include $ROOT/benches/ota_config.inc
* start both outputs at 0 V or at VDD
.ic v(op)={from_vdd*vdd} v(on)={from_vdd*vdd}
.option method=gear reltol=1e-4
.save v(op) v(on) v(vref)
.control
set num_threads=1
tran 0.05n 400n
write cmstep.raw v(op) v(on) v(vref)
.endc
.end
