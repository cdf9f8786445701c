* The static CM error figures, shared by the cmdc bench and the measurement's own test.
* Input: the current plot is a DC sweep of three points, the differential input at -75, 0
* and +75 mV, with the nodes outp, outn and vref. Prints err_mv (|CM - Vref| at the middle
* point, zero differential), err_swing_mv (the larger of the two ends) and each end's own
* error and differential output. A sweep of another length prints no figure.
.control
let cm_mv = 1000*((v(outp)+v(outn))/2 - v(vref))
let dout_mv = 1000*(v(outp)-v(outn))
let npts = length(cm_mv)
if npts = 3
let errs = abs(cm_mv)
let err_mv = errs[1]
let err_neg = errs[0]
let err_pos = errs[2]
if err_neg > err_pos
  let err_swing_mv = err_neg
else
  let err_swing_mv = err_pos
end
let dout_neg_mv = dout_mv[0]
let dout_0_mv = dout_mv[1]
let dout_pos_mv = dout_mv[2]
let cm_signed_mv = cm_mv[1]
echo "cm_signed_mv = $&cm_signed_mv"
echo "dout_neg_mv = $&dout_neg_mv"
echo "dout_0_mv = $&dout_0_mv"
echo "dout_pos_mv = $&dout_pos_mv"
echo "err_swing_neg_mv = $&err_neg"
echo "err_swing_pos_mv = $&err_pos"
echo "err_mv = $&err_mv"
echo "err_swing_mv = $&err_swing_mv"
else
  echo "cm_errors: the sweep has $&npts points, not 3: no figure"
end
.endc
