* Whole-IP power-up, calibration and step
* The including deck sets vos, the source's own offset (INP above INN, volts), and tstop.
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/cal_logic.inc

* supply ramp through 0.5 Ohm
Vsup vdd_s 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rsup vdd_s vdd 0.5

* reference current with the compliance of a current-source output, 100 MOhm
Biref vdd iref I = 10u*(1 - exp(-max(v(vdd,iref),0)/0.05))
Rref vdd iref 100meg

* Vref buffer, 1 kOhm, up with the supply
Vvref vref_s 0 pwl(0 0 0.1u 0 1.1u {vref})
Rvref vref_s vref 1k

Xamp vdd 0 inp inn outp outn vref iref clk cmpen sgn m0 m1 m2 m3 m4 m5 g1 g0 cmp misfold_amp
XCLp outp 0 cap_cmim w=25.8u l=25.8u
XCLn outn 0 cap_cmim w=25.8u l=25.8u
Cdone done 0 5f

* 10 MHz clock, 1 ns edges, 100 Ohm buffer
Vclk0 clk0 0 pulse(0 1 0 1n 1n 49n 100n)
Bclk clk_s 0 V = v(vdd)*v(clk0)
Rclk clk_s clk 100

* gain step 4: G1 G0 = 01, G0 up with the supply
Rg1 g1 0 1k
Bg0 g0_s 0 V = v(vdd)
Rg0 g0_s g0 1k

* reset until 1.15 us, enable at 1.23 us
Vrst rst_s 0 pwl(0 0 1.15u 0 1.151u {vdd})
Rrst rst_s rst_n 1k
Ven en_s 0 pwl(0 0 1.23u 0 1.231u {vdd})
Ren en_s en 1k

* source at 0.20 V common mode, 1 kOhm per side, a 50 mV step at 5.6 us
* With no source offset and no mismatch the first decision is metastable, so the source
* always carries at least the 10 uV that the main bench gives it.
Vinp inp_s 0 pwl(0 0 0.1u 0 1.1u {0.2+vos/2} 5.6u {0.2+vos/2} 5.601u {0.225+vos/2})
Vinn inn_s 0 pwl(0 0 0.1u 0 1.1u {0.2-vos/2} 5.6u {0.2-vos/2} 5.601u {0.175-vos/2})
Rinp inp_s inp 1k
Rinn inn_s inn 1k

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(en) v(done) v(vdd) i(vsup) v(sgn) v(m0) v(m1) v(m2)
+ v(m3) v(m4) v(m5) v(cmpen) v(clk) v(xamp.xcmp.lp) v(xamp.xcmp.ln)
+ v(xamp.vbp) v(xamp.vbpc) v(xamp.vbnc) v(xamp.vbn) v(xamp.vbt) v(xamp.vbs) v(xamp.vbd)
.csparam tstop_run = {tstop}
.control
set num_threads=1
tran 0.5n $&tstop_run 0 2n
write main.raw
.endc
