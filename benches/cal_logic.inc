* calibration logic under d_cosim

* models, 0.3 ns clock-to-output
* The object's path is quoted on the model line itself: ngspice lowercases the rest of the
* deck, string parameters included, and a path with capitals would then not load.
.model cal_cosim d_cosim simulation="$ROOT/build/rtl/misfold_cal.so" delay=0.3n
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n input_load=1f

* logic and bridges
* d_cosim takes the first node of each list as the MSB of the wrapper's vector. If the
* object fails to load, ngspice runs on with idle outputs, so a bench must check DONE.
acal_in [clk rst_n en cmp] [cal_d_clk cal_d_rst_n cal_d_en cal_d_cmp] cal_adc
acal_logic [cal_d_cmp cal_d_en cal_d_rst_n cal_d_clk]
+ [cal_d_done cal_d_cmpen cal_d_sgn cal_d_m5 cal_d_m4 cal_d_m3 cal_d_m2 cal_d_m1 cal_d_m0]
+ cal_cosim
acal_out [cal_d_sgn cal_d_m0 cal_d_m1 cal_d_m2 cal_d_m3 cal_d_m4 cal_d_m5 cal_d_cmpen cal_d_done]
+ [cal_a_sgn cal_a_m0 cal_a_m1 cal_a_m2 cal_a_m3 cal_a_m4 cal_a_m5 cal_a_cmpen cal_a_done] cal_dac

* logic cell output resistance
* A dac_bridge output alone is an ideal voltage source.
Rcal_sgn   cal_a_sgn   sgn   1k
Rcal_m0    cal_a_m0    m0    1k
Rcal_m1    cal_a_m1    m1    1k
Rcal_m2    cal_a_m2    m2    1k
Rcal_m3    cal_a_m3    m3    1k
Rcal_m4    cal_a_m4    m4    1k
Rcal_m5    cal_a_m5    m5    1k
Rcal_cmpen cal_a_cmpen cmpen 1k
Rcal_done  cal_a_done  done  1k
