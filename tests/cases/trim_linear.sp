trim figures on a synthetic DAC
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op

* fill the offsets of codes -63 to 63
* The step is -0.25 mV per code, except 0.5 mV from code 9 to 10, and the negative end
* is stretched by 10 %. So step_max_mv is 0.5, range_pos_mv 16.0 (63 x 0.25 + 0.25),
* range_neg_mv 17.325 (63 x 0.275), range_mv 16.0 and slope_sign -1.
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
