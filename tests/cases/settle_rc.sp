common-mode settling on a known exponential
.param start = 0
.param tau = 10n

* two RC outputs relaxing to vref
* With tau = 10 ns the error falls below 1 mV at tau ln(0.55 / 1e-3) = 63.1 ns from 0 V
* and at tau ln(0.65 / 1e-3) = 64.8 ns from 1.2 V.
Vref vref 0 0.55
Rp vref op 10k
Cp op 0 {tau/10k}
Rn vref on 10k
Cn on 0 {tau/10k}
.ic v(op)={start} v(on)={start}
.save v(op) v(on) v(vref)
.control
set num_threads=1
tran 0.05n 400n
write cmstep.raw v(op) v(on) v(vref)
.endc
.end
