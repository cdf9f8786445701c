misfold trim: trim DAC step and range at the pins
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(code) v(vdd_s)
.control
set num_threads=1

* find the steering logic's trip point
* Halfway between codes -1 and 0 the decoder sets M0 to the trip node's fraction of VDD, so
* a sweep of Vtrip there moves M0 alone, in steps of about 1 mV.
alter vcode dc = -0.5
dc vtrip 0.3 0.7 0.0008
let dout = v(outp) - v(outn)
let unit_mv = 1000*abs(dout[length(dout) - 1] - dout[0])/4
let swing = (dout - dout[0])/(dout[length(dout) - 1] - dout[0])
let trip_frac = 0
meas dc trip_frac when swing=0.5 cross=1
if (unit_mv > 0.05) and (trip_frac > 0.3)
  let trip_v = trip_frac*v(vdd_s)[0]
  echo "trip_v = $&trip_v"

  * sweep the code, 32 steps a code
  * Each step starts from the last one's solution; none falls back to gmin stepping.
  alter vtrip dc = $&trip_frac
  dc vcode -63 63 0.03125
  write trim.raw v(outp) v(outn) v(code)
else
  echo "trim: no trip point found in the steering logic: no sweep"
end
.endc
.end
