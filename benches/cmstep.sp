misfold cmstep: output common-mode settling from both outputs at 0 V or at VDD
* Row cm_settle (cmstep.settle_ns), OTA configuration; from_vdd = 0 starts both outputs at
* 0 V, from_vdd = 1 at VDD (.ic, released at t = 0). settle_ns is the time after which the
* output common mode stays within 1 mV of Vref.
.param ac_dm = 0
.include $ROOT/spice/misfold_core.spice
.include $ROOT/benches/ota_config.inc
.ic v(op)={from_vdd*vdd} v(on)={from_vdd*vdd}
.option method=gear reltol=1e-4
.save v(op) v(on) v(vref)
.control
set num_threads=1
.endc
.include $ROOT/benches/cm_settle.inc
.end
