test of the trim figures on a synthetic DAC of known steps
* Offsets at the signed codes c = -63..63: off = -0.25 c mV, except that the step from
* code 9 to code 10 is 0.5 mV (a DNL of +1 LSB there), and the negative end is stretched by
* 10 % (off = -0.275 c for c < 0). Hand-worked figures: step_max_mv 0.5 (the odd step),
* range_pos_mv 16.0 (63 x 0.25 + 0.25), range_neg_mv 17.325 (63 x 0.275), so range_mv 16.0
* (the positive end is the smaller), slope_sign -1. The test also runs the mirror (the odd
* step and the stretch on the other side), a DAC of the other sign (slope_sign +1) and a
* run with only 126 codes, which must print no figure.
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
let off_mv = vector(127)
let ncodes = 0
let c = -63
while c < 64
  if c < 0
    let o = -0.275*c
  else
    let o = -0.25*c
  end
  if c > 9
    let o = o - 0.25
  end
  let off_mv[c + 63] = o
  let ncodes = ncodes + 1
  let c = c + 1
end
.endc
.include ../../benches/trim_figures.inc
.end
