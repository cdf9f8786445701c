closed-loop gain of a known amplifier at one gain step
* OUTP - OUTN = 3.9 (INP - INN) at gain 4, so the gain error is 2.5 %.
.param vdd = 1.2
.param gain = 4
.param actual = 3.9
Vsup vdd 0 {vdd}
.include ../../benches/gain_pins.inc
Vhalf half 0 0
Binp inp 0 V = 0.2 + {0.075/gain}*v(half)
Binn inn 0 V = 0.2 - {0.075/gain}*v(half)
Boutp outp 0 V = 0.55 + {actual/2}*v(inp,inn)
Boutn outn 0 V = 0.55 - {actual/2}*v(inp,inn)
Vnominal nominal 0 {gain}
.control
set num_threads=1
dc vhalf -1 1 1
write gainstep.raw v(outp) v(outn) v(inp) v(inn) v(g1) v(g0) v(vdd) v(nominal)
.endc
.end
