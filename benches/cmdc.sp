misfold cmdc: static output common-mode error of the IP as used
* Row cm_static (cmdc.err_mv, the magnitude at zero differential output) at Vref 0.55 and
* 0.60 V; err_swing_mv is the larger magnitude with the outputs at Vref +-150 mV each
* (a differential input of -75, 0 and +75 mV at the pins), held by the project's row cm_swing.
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vref)
.control
set num_threads=1
dc vdiff -0.075 0.075 0.075
.endc
.include $ROOT/benches/cm_errors.inc
.end
