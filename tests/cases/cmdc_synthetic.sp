static CM error and gain at the swing on known outputs
* outputs about vref + e
* With e = 1 mV + 40 mV/V x vdiff, the signed errors at -75, 0 and +75 mV are -2, +1 and
* +4 mV, so err_mv is 1 and err_swing_mv is 4. OUTP - OUTN = 4 vdiff + 2 vdiff^2 gives the
* incremental gains 3.7 at -75 mV and 4.3 at +75 mV, so gain_swing is 3.7.
Vref vref 0 0.55
Vdiff vdiff 0 0
Bp outp 0 V = v(vref) + 1m + 0.040*v(vdiff) + 2*v(vdiff) + v(vdiff)*v(vdiff)
Bn outn 0 V = v(vref) + 1m + 0.040*v(vdiff) - 2*v(vdiff) - v(vdiff)*v(vdiff)
Bip inp 0 V = 0.2 + 0.5*v(vdiff)
Bin inn 0 V = 0.2 - 0.5*v(vdiff)
* The source's own sides sit 0.5 mV and 0.7 mV below the pins (1 kOhm), so it sinks 0.6 uA
* per pin on average.
Bisp inp_s 0 V = v(inp) - 0.5m
Bisn inn_s 0 V = v(inn) - 0.7m
* Tight tolerances keep Newton's residual error out of the 2 mV steps.
.option reltol=1e-9 vntol=1e-12 abstol=1e-15
.save v(outp) v(outn) v(vref) v(inp) v(inn) v(inp_s) v(inn_s)
.control
set num_threads=1
dc vdiff -0.075 0.075 0.075
write cmdc.raw v(outp) v(outn) v(vref) v(inp) v(inn) v(inp_s) v(inn_s)
set appendwrite
dc vdiff -0.076 -0.074 0.002
write cmdc.raw v(outp) v(outn) v(inp) v(inn)
dc vdiff 0.074 0.076 0.002
write cmdc.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
