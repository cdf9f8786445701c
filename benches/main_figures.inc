* The figures of the whole-IP transient, shared by the main bench and the measurement's own
* test. Input: a transient plot of at least 6 us with the nodes outp, outn, inp, inn (the
* IP's pins), en, done, vdd, sgn, m0..m5, cmpen and the current i(vsup) of the supply source.
* Windows (the main bench's timing): offset before trim 2.6..2.7 us (code 0), offset after
* calibration 4.8..4.9 us, the step's end 5.9..6.0 us, supply 4.5..4.9 us (idle). Offsets are
* the differential output / 4 (referred to the pins); gain is the step in (OUTP - OUTN) over
* the step in (INP - INN) at the pins; done_us is DONE's rise after EN's (half the final
* VDD). If DONE rises after 4.8 us, the windows are not valid and only done_us is printed;
* if it never rises, nothing is printed.
.control
let vdd_end = v(vdd)[length(v(vdd))-1]
let vh = vdd_end/2
let vdiff_out = v(outp) - v(outn)
let vdiff_in = v(inp) - v(inn)
meas tran t_en when v(en)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1
* done_ok stays 0 when DONE never rose (the measure fails): then no figure at all
let done_ok = 0
let done_ok = t_done gt 0
let done_us = (t_done - t_en)*1e6
meas tran vo_before avg vdiff_out from=2.6u to=2.7u
meas tran vo_after avg vdiff_out from=4.8u to=4.9u
meas tran vo_step avg vdiff_out from=5.9u to=6.0u
meas tran vi_after avg vdiff_in from=4.8u to=4.9u
meas tran vi_step avg vdiff_in from=5.9u to=6.0u
meas tran isup avg i(vsup) from=4.5u to=4.9u
meas tran cmpen_after max v(cmpen) from=4.5u to=6.0u
let offset_before_mv = abs(vo_before)/4*1000
let offset_after_mv = abs(vo_after)/4*1000
let offset_before_signed_mv = vo_before/4*1000
let offset_after_signed_mv = vo_after/4*1000
let gain = (vo_step - vo_after)/(vi_step - vi_after)
let idd_ua = -isup*1e6
* the final code, read from the logic's pins at 4.9 us
meas tran s_f find v(sgn) at=4.9u
meas tran m0_f find v(m0) at=4.9u
meas tran m1_f find v(m1) at=4.9u
meas tran m2_f find v(m2) at=4.9u
meas tran m3_f find v(m3) at=4.9u
meas tran m4_f find v(m4) at=4.9u
meas tran m5_f find v(m5) at=4.9u
let mag_f = (m0_f gt vh) + 2*(m1_f gt vh) + 4*(m2_f gt vh) + 8*(m3_f gt vh) + 16*(m4_f gt vh) + 32*(m5_f gt vh)
let sgn_f = s_f gt vh
if done_ok = 0
  echo "main: DONE never rose: the calibration did not complete; no figure"
else
echo "code_sgn = $&sgn_f"
echo "code_mag = $&mag_f"
echo "cmpen_after_v = $&cmpen_after"
echo "offset_before_signed_mv = $&offset_before_signed_mv"
echo "offset_after_signed_mv = $&offset_after_signed_mv"
if t_done > 4.8u
  echo "main: DONE came after 4.8 us, inside the windows that read the offset and the step"
else
  echo "gain = $&gain"
  echo "offset_before_mv = $&offset_before_mv"
  echo "offset_after_mv = $&offset_after_mv"
  echo "idd_ua = $&idd_ua"
end
echo "done_us = $&done_us"
end
.endc
