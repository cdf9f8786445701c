* trim DAC figures
* The current plot holds off_mv, index c + 63 for the signed code c = -63..63, and ncodes.
.control
if ncodes < 127
  echo "trim_figures: only $&ncodes of 127 codes: no figure"
else
let steps = abs(off_mv[1,126] - off_mv[0,125])
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let up = abs(off_mv[126] - off_mv[63])
let dn = abs(off_mv[0] - off_mv[63])
if up < dn
  let range_mv = up
else
  let range_mv = dn
end
if off_mv[126] > off_mv[0]
  let slope_sign = 1
else
  let slope_sign = -1
end
let off0_mv = off_mv[63]
let range_pos_mv = up
let range_neg_mv = dn
echo "off_code0_mv = $&off0_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "step_min_mv = $&step_min_mv"
echo "slope_sign = $&slope_sign"
echo "step_max_mv = $&step_max_mv"
echo "range_mv = $&range_mv"
end
.endc
