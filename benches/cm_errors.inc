* static CM error figures
* needs a DC sweep of the input at -75, 0 and +75 mV, with outp, outn and vref
.control
* compute CM error and output
let cm_mv = 1000*((v(outp)+v(outn))/2 - v(vref))
let dout_mv = 1000*(v(outp)-v(outn))
let npts = length(cm_mv)
if npts = 3
* take the middle point and the worse end
let errs = abs(cm_mv)
let err_mv = errs[1]
let err_neg = errs[0]
let err_pos = errs[2]
if err_neg > err_pos
  let err_swing_mv = err_neg
else
  let err_swing_mv = err_pos
end
* print the figures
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
