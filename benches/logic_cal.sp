misfold logic: the calibration search trims the OTA model at a gain of 4
* benches/logic.py sets vos for each case and places the included files in the run folder.
.param vos = 0
.param tstop = 4.4u
.include header.spice
.include cells.spice
.include logic_model.inc
.include cal_logic.inc

* supply and the Vref buffer
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

* OTA model in its network, 1 pF of cmim per output
Nota vdd 0 vp vn op on vref sgn m5 m4 m3 m2 m1 m0 misfold_ota vos={vos}
Xnet vdd 0 inp inn vp vn op on g1 g0 misfold_fbnet
* gain step 4: G1 G0 = 01
Vg1 g1_s 0 0
Rg1 g1_s g1 1k
Vg0 g0_s 0 {vdd}
Rg0 g0_s g0 1k
XCLp on 0 cap_cmim w=25.8u l=25.8u
XCLn op 0 cap_cmim w=25.8u l=25.8u

* trim DAC switch driver inputs and the wiring to them
Csgn sgn 0 5f
Cm5 m5 0 5f
Cm4 m4 0 5f
Cm3 m3 0 5f
Cm2 m2 0 5f
Cm1 m1 0 5f
Cm0 m0 0 5f
Ccmpen cmpen 0 5f
Cdone done 0 5f

* inputs shorted at the source common mode, 1 kOhm a side
Vinp inp_s 0 0.2
Vinn inn_s 0 0.2
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* 10 MHz clock with 1 ns edges from a 100 Ohm buffer
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_s clk 100
Cclk clk 0 10f

* reset until 0.15 us, enable at 0.23 us, both 30 ns after a rising clock edge
Vrst rst_s 0 pwl(0 0 0.15u 0 0.151u {vdd})
Rrst rst_s rst_n 1k
Crst rst_n 0 5f
Ven en_s 0 pwl(0 0 0.23u 0 0.231u {vdd})
Ren en_s en 1k
Cen en 0 5f

* behavioural comparator
* CMP = 1 when OUTP (the OTA's on) is above OUTN (its op). The decision follows the outputs
* while CLK is low and CMPEN is high, and is held otherwise. The real latch is reset while
* CMPEN is low instead, which the SAR never sees, because it reads CMP only at the rising
* edge that ends an evaluation.
acmp_sense [%vd(on op)] [cmp_d_dec] cmp_sense
acmp_ctl [clk cmpen] [cmp_d_clk cmp_d_en] cmp_ctl
acmp_inv cmp_d_clk cmp_d_clkn cmp_inv
acmp_and [cmp_d_clkn cmp_d_en] cmp_d_open cmp_and
acmp_latch cmp_d_dec cmp_d_open null null cmp_d_q cmp_d_qn cmp_latch
acmp_out [cmp_d_q] [cmp_a] cmp_drive
Rcmp cmp_a cmp 1k
Ccmp cmp 0 5f
.model cmp_sense adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model cmp_ctl adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cmp_inv d_inverter rise_delay=10p fall_delay=10p
.model cmp_and d_and rise_delay=10p fall_delay=10p
.model cmp_latch d_dlatch data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p
+ ic=0 rise_delay=50p fall_delay=50p
.model cmp_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n input_load=1f

* final code, read while DONE is high
.meas tran t_done when v(done)={vdd/2} rise=1
.meas tran done_end find v(done) at={tstop - 10n}
.meas tran sgn_end find v(sgn) at={tstop - 10n}
.meas tran m5_end find v(m5) at={tstop - 10n}
.meas tran m4_end find v(m4) at={tstop - 10n}
.meas tran m3_end find v(m3) at={tstop - 10n}
.meas tran m2_end find v(m2) at={tstop - 10n}
.meas tran m1_end find v(m1) at={tstop - 10n}
.meas tran m0_end find v(m0) at={tstop - 10n}

.save v(done) v(sgn) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0) v(on) v(op) v(clk) v(cmp) v(cmpen)
.tran 1n {tstop} 0 2n

* no run command: batch mode runs the .tran itself, and a run here would simulate the case
* twice, the second time from the logic's state at the end of the first
.control
pre_osdi misfold_ota.osdi
set num_threads=1
.endc
.end
