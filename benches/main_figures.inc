* Figures of the whole-IP transient
.control
let vdd_end = v(vdd)[length(v(vdd))-1]
let vh = vdd_end/2
let vdiff_out = v(outp) - v(outn)
let vdiff_in = v(inp) - v(inn)
meas tran t_en when v(en)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1

* give no figure at all when DONE never rose
let done_ok = 0
let done_ok = t_done gt 0
let done_us = (t_done - t_en)*1e6

* read the windows: code 0 before the sign decision, the final code after DONE, the step
meas tran vo_before avg vdiff_out from=3.6u to=3.7u
meas tran vo_after avg vdiff_out from=5.4u to=5.5u
meas tran vo_step avg vdiff_out from=6.5u to=6.6u
meas tran vi_after avg vdiff_in from=5.4u to=5.5u
meas tran vi_step avg vdiff_in from=6.5u to=6.6u
meas tran isup avg i(vsup) from=5.1u to=5.5u
meas tran cmpen_after max v(cmpen) from=5.1u to=6.6u
let offset_before_mv = abs(vo_before)/4*1000
let offset_after_mv = abs(vo_after)/4*1000
let offset_before_signed_mv = vo_before/4*1000
let offset_after_signed_mv = vo_after/4*1000
let gain = (vo_step - vo_after)/(vi_step - vi_after)
let idd_ua = -isup*1e6

* time the step's settling to 0.1 % of its size, from the source's edge at 5.6 us
let band = 0.001*abs(vo_step - vo_after)
let err_step = abs(vdiff_out - vo_step)
meas tran t_out when err_step=$&band cross=LAST from=5.6u
let settle_step_ns = (t_out - 5.6u)*1e9

* read the final code from the logic's pins
meas tran s_f find v(sgn) at=5.5u
meas tran m0_f find v(m0) at=5.5u
meas tran m1_f find v(m1) at=5.5u
meas tran m2_f find v(m2) at=5.5u
meas tran m3_f find v(m3) at=5.5u
meas tran m4_f find v(m4) at=5.5u
meas tran m5_f find v(m5) at=5.5u
let mag_f = (m0_f gt vh) + 2*(m1_f gt vh) + 4*(m2_f gt vh) + 8*(m3_f gt vh) + 16*(m4_f gt vh) + 32*(m5_f gt vh)
let sgn_f = s_f gt vh

if done_ok = 0
  echo "main: DONE never rose, so the calibration logic did not run or did not finish (a log line 'd_cosim failed to load' means its object was not found); no figure"
else
echo "code_sgn = $&sgn_f"
echo "code_mag = $&mag_f"
echo "cmpen_after_v = $&cmpen_after"
echo "offset_before_signed_mv = $&offset_before_signed_mv"
echo "offset_after_signed_mv = $&offset_after_signed_mv"
if t_done > 5.3u
  echo "main: DONE came after 5.3 us, inside the windows that read the offset and the step"
else
  echo "gain = $&gain"
  echo "offset_before_mv = $&offset_before_mv"
  echo "offset_after_mv = $&offset_after_mv"
  echo "idd_ua = $&idd_ua"
  echo "settle_step_ns = $&settle_step_ns"
end
echo "done_us = $&done_us"
end
.endc
