test of the common-mode settling measurement on a known exponential
* Two RC outputs relax to vref = 0.55 V with tau = 10 ns from a start set by {start} (0 or
* 1.2 V); the common-mode error falls below 1 mV at tau ln(0.55 / 1e-3) = 63.1 ns from 0 V
* and tau ln(0.65 / 1e-3) = 64.8 ns from 1.2 V. With {tau} = 200 ns the run ends outside
* the band and the measurement must print the 400 ns lower bound.
.param start = 0
.param tau = 10n
Vref vref 0 0.55
Rp vref op 10k
Cp op 0 {tau/10k}
Rn vref on 10k
Cn on 0 {tau/10k}
.ic v(op)={start} v(on)={start}
.control
set num_threads=1
.endc
.include ../../benches/cm_settle.inc
.end
