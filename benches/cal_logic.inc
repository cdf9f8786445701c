* cal_logic.inc: the calibration logic misfold_cal (rtl/misfold_cal.sv),
* run by d_cosim from the Verilator shared object that `make -C rtl` builds
* (build/rtl/misfold_cal.so, wrapper rtl/misfold_cal_cosim.sv), hung on the
* deck's analog nets through explicit bridges.
*
* The including deck gives:
*   .param vdd=...             logic supply (signoff sets {vdd})
*   .param cal_so="PATH"       the shared object, as a string parameter, e.g.
*       .param cal_so="$ROOT/build/rtl/misfold_cal.so"
*     (signoff substitutes $ROOT with the project root; in a plain run write
*     the absolute path).  A relative path is taken from the folder ngspice
*     runs in, not from the deck, so give an absolute one.  ngspice does NOT
*     stop when the object fails to load: it prints "d_cosim failed to load
*     simulation binary" and runs on with the outputs idle, so a bench must
*     check that DONE rose.
*   and then:  .include $ROOT/benches/cal_logic.inc
*
* Analog nets (top level of the deck, ground 0):
*   in : clk rst_n en cmp          (thresholds at vdd/2)
*   out: sgn m0 m1 m2 m3 m4 m5 cmpen done   (levels 0 and vdd)
* The deck drives clk, rst_n and en, and ties cmp to the comparator's Q.
*
* Timing: every input is sampled by an adc_bridge at vdd/2 with 10 ps delay;
* the outputs change 0.3 ns after the input event (d_cosim delay, about a
* standard-cell flop's clock-to-output), ramp in 1 ns (dac_bridge t_rise,
* t_fall) to ideal levels, and reach the analog pins through 1 kOhm each
* (Rcal_*: the output resistance of a logic cell; a dac_bridge output alone
* is an ideal voltage source).

* ---- d_cosim wrapper ports (bit order in rtl/misfold_cal_cosim.sv):
* din  = {cmp, en, rst_n, clk}                 -> [cmp en rst_n clk]
* dout = {done, cmpen, sgn, mag[5:0]}          -> [done cmpen sgn m5 .. m0]
.model cal_cosim d_cosim simulation=cal_so delay=0.3n
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n input_load=1f

acal_in [clk rst_n en cmp] [cal_d_clk cal_d_rst_n cal_d_en cal_d_cmp] cal_adc
acal_logic [cal_d_cmp cal_d_en cal_d_rst_n cal_d_clk]
+ [cal_d_done cal_d_cmpen cal_d_sgn cal_d_m5 cal_d_m4 cal_d_m3 cal_d_m2 cal_d_m1 cal_d_m0]
+ cal_cosim
acal_out [cal_d_sgn cal_d_m0 cal_d_m1 cal_d_m2 cal_d_m3 cal_d_m4 cal_d_m5 cal_d_cmpen cal_d_done]
+ [cal_a_sgn cal_a_m0 cal_a_m1 cal_a_m2 cal_a_m3 cal_a_m4 cal_a_m5 cal_a_cmpen cal_a_done] cal_dac

* output resistance of the logic cells (rhigh is not used: this is the
* logic's model, not a drawn resistor)
Rcal_sgn   cal_a_sgn   sgn   1k
Rcal_m0    cal_a_m0    m0    1k
Rcal_m1    cal_a_m1    m1    1k
Rcal_m2    cal_a_m2    m2    1k
Rcal_m3    cal_a_m3    m3    1k
Rcal_m4    cal_a_m4    m4    1k
Rcal_m5    cal_a_m5    m5    1k
Rcal_cmpen cal_a_cmpen cmpen 1k
Rcal_done  cal_a_done  done  1k
