misfold cmdc: static output common-mode error and gain at the swing, IP as used
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vref) v(inp) v(inn)
.control
set num_threads=1
dc vdiff -0.075 0.075 0.075
.endc
.include $ROOT/benches/cm_errors.inc
.control
* measure the incremental gain at the pins over 2 mV around -75 and +75 mV
dc vdiff -0.076 -0.074 0.002
let gain_neg = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0])/(v(inp)[1] - v(inn)[1] - v(inp)[0] + v(inn)[0])
echo "gain_swing_neg = $&gain_neg"
set gain_neg_value = "$&gain_neg"
dc vdiff 0.074 0.076 0.002
let gain_neg = $gain_neg_value
let gain_pos = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0])/(v(inp)[1] - v(inn)[1] - v(inp)[0] + v(inn)[0])
echo "gain_swing_pos = $&gain_pos"
if gain_neg < gain_pos
  let gain_swing = gain_neg
else
  let gain_swing = gain_pos
end
echo "gain_swing = $&gain_swing"
.endc
.end
