* The IP as used around its core and network, for the loop benches
* The including deck sets gain and places the core (Xcore) and the network (Xnet) with their
* breaks.

* supply, reference current and Vref
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Iref vdd iref 10u
Rref vdd iref 100meg
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

* bias, trim DAC at code 0 and comparator, as in misfold_amp
Xbias vdd 0 iref vbp vbpc vbnc vbn vbx vbt vbs vbd misfold_bias
Vcode0 code0_s 0 0
Rcode0 code0_s code0 1k
Xdac vdd 0 xp xn code0 code0 code0 code0 code0 code0 code0 vbd misfold_trimdac
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Xcmp vdd 0 on op clk code0 cmp misfold_cmp
Ccmp cmp 0 5f
.include $ROOT/benches/gain_pins.inc

* source at 0.20 V common mode
Vinp inp_s 0 0.2
Vinn inn_s 0 0.2
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* wire loads of misfold_amp
Cw_outp on 0 10f
Cw_outn op 0 10f
Cw_vp vp 0 5f
Cw_vn vn 0 5f
Cw_xp xp 0 5f
Cw_xn xn 0 5f
Cw_vbd vbd 0 10f

* next stage
XCLp op 0 cap_cmim w=25.8u l=25.8u
XCLn on 0 cap_cmim w=25.8u l=25.8u
