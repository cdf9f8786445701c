misfold trim: the trim DAC's step and range, referred to the input pins, IP as used
* Rows trim_step (trim.step_max_mv) and trim_range (trim.range_mv). Inputs shorted at the
* source common mode (0.20 V); the signed code steps -63..+63, one operating point each (SGN = 1 for a positive code).
* The offset at each code is the differential output / 4. slope_sign is the sign of
* d(offset)/d(code): the sign table makes it -1 (SGN = 1 lowers OUTP - OUTN).
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vdd_s)
.control
set num_threads=1
* one operating point a code, signed code c = -63..63 (SGN = 1 for c > 0); the offsets
* gather in the vector off_mv (index c + 63) of the const plot
* the supply's value, for the logic levels
op
let vv = v(vdd_s)
set vddval = "$&vv"
destroy $curplot
let off_mv = vector(127)
let ncodes = 0
let c = -63
while c < 64
  let mg = abs(c)
  if c > 0
    alter vsgn dc = $vddval
  else
    alter vsgn dc = 0
  end
  let b0 = mg - 2*floor(mg/2)
  let b1 = floor(mg/2) - 2*floor(mg/4)
  let b2 = floor(mg/4) - 2*floor(mg/8)
  let b3 = floor(mg/8) - 2*floor(mg/16)
  let b4 = floor(mg/16) - 2*floor(mg/32)
  let b5 = floor(mg/32) - 2*floor(mg/64)
  let bv0 = b0*$vddval
  alter vm0 dc = $&bv0
  let bv1 = b1*$vddval
  alter vm1 dc = $&bv1
  let bv2 = b2*$vddval
  alter vm2 dc = $&bv2
  let bv3 = b3*$vddval
  alter vm3 dc = $&bv3
  let bv4 = b4*$vddval
  alter vm4 dc = $&bv4
  let bv5 = b5*$vddval
  alter vm5 dc = $&bv5
  set oval = "none"
  op
  let o = 1000*(v(outp)-v(outn))/4
  set oval = "$&o"
  destroy $curplot
* a failed operating point leaves oval at none, and this line errors: no stale figure
  let off_mv[c + 63] = $oval
  let ncodes = ncodes + 1
  let c = c + 1
end
echo "trim_codes = $&ncodes"
.endc
.include $ROOT/benches/trim_figures.inc
.end
