test of the static CM error figures on outputs of known common mode
* Outputs 4 x the differential input about a common mode of vref + e, with
* e = 1 mV + 40 mV/V x vdiff: at vdiff = -75, 0, +75 mV the signed errors are -2, +1 and
* +4 mV, so err_mv = 1 and err_swing_mv = 4 (the positive end the worse). The test also
* runs the mirror (-40 mV/V: the negative end the worse, still 4) and a sweep of five
* points, which must print no figure.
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
