misfold gainstep: closed-loop gain at each gain step, IP as used
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice

* supply, reference current and Vref
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Iref vdd iref 10u
Rref vdd iref 100meg
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

* the IP and its next stage
Xamp vdd 0 inp inn outp outn vref iref clk cmpen code0 code0 code0 code0 code0 code0 code0 g1 g0 cmp misfold_amp
XCLp outp 0 cap_cmim w=25.8u l=25.8u
XCLn outn 0 cap_cmim w=25.8u l=25.8u
Ccmp cmp 0 5f

* logic pins through 1 kOhm: CLK high, CMPEN low, trim code 0
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Vcmpen cmpen_s 0 0
Rcmpen cmpen_s cmpen 1k
Vcode0 code0_s 0 0
Rcode0 code0_s code0 1k
.include $ROOT/benches/gain_pins.inc

* source at 0.20 V common mode, 1 kOhm a side
* Vhalf at -1 and 1 gives -+0.15/gain differential, half of the step's full-scale input.
Vhalf half 0 0
Binp inp_s 0 V = 0.2 + {0.075/gain}*v(half)
Binn inn_s 0 V = 0.2 - {0.075/gain}*v(half)
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* record the step for the post
Vnominal nominal 0 {gain}

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(g1) v(g0) v(vdd) v(nominal)
.control
set num_threads=1
dc vhalf -1 1 1
write gainstep.raw v(outp) v(outn) v(inp) v(inn) v(g1) v(g0) v(vdd) v(nominal)
.endc
.end
