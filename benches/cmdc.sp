misfold cmdc: static output common-mode error of the IP as used
* Row cm_static (cmdc.err_mv, the magnitude at zero differential output) at Vref 0.55 and
* 0.60 V; err_swing_mv is the larger magnitude with the outputs at Vref +-150 mV each
* (a differential input of -75, 0 and +75 mV at the pins), held by the project's row cm_swing.
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vref)
.control
set num_threads=1
dc vdiff -0.075 0.075 0.075
let cm_mv = 1000*((v(outp)+v(outn))/2 - v(vref))
let dout_mv = 1000*(v(outp)-v(outn))
let errs = abs(cm_mv)
let err_mv = errs[1]
let err_neg = errs[0]
let err_pos = errs[2]
let err_swing_mv = vecmax(errs)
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
.endc
.end
