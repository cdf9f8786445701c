misfold model: distortion of the model in the IP's configuration
* model_params.inc, written by the model bench, holds the .model line of its corner.
.include model_params.inc

* supply and Vref
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

* source: 0.20 V common mode, 75 mV peak differential at 10 kHz, 1 kOhm a side
Vinp inp_s 0 dc 0.2 sin(0.2 0.0375 10k)
Vinn inn_s 0 dc 0.2 sin(0.2 -0.0375 10k)
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* network and model at code 0
Xnet vdd 0 inp inn vp vn op on g1 g0 misfold_fbnet
* gain step 4: G1 G0 = 01
Vg1 g1_s 0 0
Rg1 g1_s g1 1k
Vg0 g0_s 0 {vdd}
Rg0 g0_s g0 1k
Nota vdd 0 vp vn op on vref low low low low low low low misfold_ota

* logic pins low, idle comparator, next stage
Rlow low 0 1k
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Xcmp vdd 0 on op clk low q misfold_cmp
Cq q 0 5f
XCLp op 0 cap_cmim w=25.8u l=25.8u
XCLn on 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-5
.control
set num_threads=1

* run five periods and keep the last four
tran 0.1u 500u 0 0.1u
write model_hd3.raw v(op) v(on)
.endc
.end
