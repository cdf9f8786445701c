trim figures on a synthetic DAC
* offset at the pins, in mV, of the signed code c
* The step is -0.25 mV a code, except 0.5 mV from code 9 to 10, and the negative end is
* stretched by 10 %. So step_max_mv is 0.5, range_pos_mv 16.0 (63 x 0.25 + 0.25),
* range_neg_mv 17.325 (63 x 0.275), range_mv 16.0 and slope_sign -1.
.func off(c) {c < 0 ? -0.275*c : -0.25*c - (c > 9.5 ? 0.25 : 0)}
Vcode code 0 0
Bp outp 0 V = 0.55 + 2m*off(v(code))
Bn outn 0 V = 0.55 - 2m*off(v(code))
.save v(outp) v(outn) v(code)
.control
set num_threads=1
dc vcode -63 63 0.03125
write trim.raw v(outp) v(outn) v(code)
.endc
.end
