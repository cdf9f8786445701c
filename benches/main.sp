misfold main: the whole IP powers up, calibrates and passes a differential step
* Rows main_tt and main (main.gain), cal_time (main.done_us), supply_current (main.idd_ua),
* offset_after_cal and offset_before_trim (main.offset_after_mv, main.offset_before_mv).
* One transient: VDD ramps 0 -> vdd from 0.1 to 1.1 us with the bench's 10 uA reference
* present; EN rises at 1.23 us (between clock edges), once VDD has reached its final value; the calibration logic
* (SystemVerilog through d_cosim) runs the SAR on the 10 MHz bench clock; the source holds both
* inputs at 0.20 V until DONE (4.2 us), then a 50 mV differential step at 5.0 us.
* Figures, all referred to the pins (differential output / 4 for offsets):
*   offset_before_mv  code 0, mean over 2.6..2.7 us (after the ramp, before the sign decision)
*   offset_after_mv   the final code, mean over 4.8..4.9 us (comparator idle after DONE)
*   gain              step in (OUTP - OUTN) over step in (INP - INN) at the pins, 5.9..6.0 us
*                     against 4.8..4.9 us
*   done_us           DONE's rise after EN's rise (vdd/2 crossings)
*   idd_ua            mean supply current, reference included, over 4.5..4.9 us (idle)
*   cmp_last_ns       the comparator's last decision (bit 0, the smallest residual): from
*                     CLK's fall to its latch nodes LP, LN VDD/2 apart (DR-8, reported)
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.param cal_so="$ROOT/build/rtl/misfold_cal.so"
.include $ROOT/benches/cal_logic.inc

* supply: ramp through 0.5 Ohm
Vsup vdd_s 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rsup vdd_s vdd 0.5
* bench reference current, 10 uA with the compliance of a current-source output (its
* current falls to zero as the rail approaches the pin), 100 MOhm output resistance
Biref vdd iref I = 10u*(1 - exp(-max(v(vdd,iref),0)/0.05))
Rref vdd iref 100meg
* Vref from a reference buffer of 1 kOhm output resistance, up with the supply
Vvref vref_s 0 pwl(0 0 0.1u 0 1.1u {vref})
Rvref vref_s vref 1k

Xamp vdd 0 inp inn outp outn vref iref clk cmpen sgn m0 m1 m2 m3 m4 m5 cmp misfold_amp
* the next stage: 1 pF cap_cmim per output (the ADC's sampling capacitor)
XCLp outp 0 cap_cmim w=25.8u l=25.8u
XCLn outn 0 cap_cmim w=25.8u l=25.8u
Cdone done 0 5f

* 10 MHz bench clock, 1 ns edges, swinging to the rail, 100 Ohm clock-buffer output
Vclk0 clk0 0 pulse(0 1 0 1n 1n 49n 100n)
Bclk clk_s 0 V = v(vdd)*v(clk0)
Rclk clk_s clk 100
* power-on reset (low until 1.15 us) and EN (rises at 1.23 us, 1 ns edges), 1 kOhm each
Vrst rst_s 0 pwl(0 0 1.15u 0 1.151u {vdd})
Rrst rst_s rst_n 1k
Ven en_s 0 pwl(0 0 1.23u 0 1.231u {vdd})
Ren en_s en 1k
* the source: common mode 0.20 V, both inputs held until after DONE, then +-25 mV
* (50 mV differential) with 1 ns edges; 1 kOhm source resistance per side. The source has
* an offset of its own, INP 10 uV above INN: no source is balanced exactly, and with
* exactly equal inputs and no mismatch the comparator's first decision is metastable and
* ngspice's time step collapses (design failures, benches, item 23). The offsets printed
* include these 10 uV (0.01 mV either way); the gain, a difference of two
* states, does not.
Vinp inp_s 0 pwl(0 0 0.1u 0 1.1u 0.20001 5.0u 0.20001 5.001u 0.22501)
Vinn inn_s 0 pwl(0 0 0.1u 0 1.1u 0.2 5.0u 0.2 5.001u 0.175)
Rinp inp_s inp 1k
Rinn inn_s inn 1k

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(en) v(done) v(vdd) i(vsup) v(sgn) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(cmpen) v(cmp)
+ v(clk) v(xamp.xcmp.lp) v(xamp.xcmp.ln)
.control
set num_threads=1
tran 0.5n 6u 0 2n
.endc
.include $ROOT/benches/main_figures.inc
.control
* the last decision: CLK's last fall before DONE, then the latch nodes VDD/2 apart
let clkn = v(clk)/vdd_end
let latn = abs(v(xamp.xcmp.lp) - v(xamp.xcmp.ln))/vdd_end
let t_from = t_done - 90n
meas tran t_ev when clkn=0.5 fall=1 from=$&t_from
meas tran t_dec when latn=0.5 rise=1 from=$&t_ev
let cmp_last_ns = (t_dec - t_ev)*1e9
echo "cmp_last_ns = $&cmp_last_ns"
.endc
.end
