misfold trim: the trim DAC's step and range, referred to the input pins, IP as used
* Rows trim_step (trim.step_max_mv) and trim_range (trim.range_mv). Inputs shorted at the
* source common mode (0.20 V); the signed code steps -63..+63 in one DC sweep (SGN = 1 for a
* positive code).
* The offset at each code is the differential output / 4. slope_sign is the sign of
* d(offset)/d(code): the sign table makes it -1 (SGN = 1 lowers OUTP - OUTN).
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn)
.control
set num_threads=1
* one DC sweep of the signed code c = -63..63 at node code (ip_as_used.inc decodes it to SGN
* and M5..M0): each code's operating point starts from the last one's. The offsets gather in
* off_mv (index c + 63); a sweep that stops early leaves fewer than 127 codes and no figure.
dc vcode -63 63 1
let off_mv = 1000*(v(outp)-v(outn))/4
let ncodes = length(off_mv)
* the whole curve, offset against code, for the datasheet and for reading a point against
* its neighbours
print off_mv
echo "trim_codes = $&ncodes"
.endc
.include $ROOT/benches/trim_figures.inc
.end
