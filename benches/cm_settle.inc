* common-mode settling time
* needs outputs op and on, reference vref and the deck's initial condition
.control
* Set settle_ok before the run, so that a failed run leaves it at 0 in the const plot.
let settle_ok = 0
tran 0.05n 400n

* compute the CM error
let err = abs((v(op)+v(on))/2 - v(vref))
let n = length(err)
let settle_ok = n gt 1
if settle_ok = 0
  echo "cm_settle: the common-mode error could not be computed: no figure"
else
let err_start_mv = 1000*err[0]
let err_end_mv = 1000*err[n-1]
echo "cm_err_start_mv = $&err_start_mv"
echo "cm_err_end_mv = $&err_end_mv"

* find the last 1 mV crossing
* A run that never leaves the band gives 0, and one that ends outside it gives the
* run length as a lower bound.
if vecmax(err) < 1e-3
  let settle_ns = 0
else
if err[n-1] < 1e-3
  meas tran t_last when err=1e-3 cross=LAST
  let settle_ns = t_last*1e9
else
  echo "cm_settle: the common mode is not within 1 mV of Vref at the end of the run (400 ns): settle_ns is a lower bound"
  let settle_ns = 400
end
end
echo "settle_ns = $&settle_ns"
end
.endc
