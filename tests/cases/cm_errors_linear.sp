static CM error figures on known outputs
* outputs about vref + e
* With e = 1 mV + 40 mV/V x vdiff, the signed errors at -75, 0 and +75 mV are -2, +1
* and +4 mV, so err_mv is 1 and err_swing_mv is 4.
Vref vref 0 0.55
Vdiff vdiff 0 0
Bp outp 0 V = v(vref) + 1m + 0.040*v(vdiff) + 2*v(vdiff)
Bn outn 0 V = v(vref) + 1m + 0.040*v(vdiff) - 2*v(vdiff)
.control
set num_threads=1
dc vdiff -0.075 0.075 0.075
.endc
.include ../../benches/cm_errors.inc
.end
