* Differential loop of the IP, broken at the core outputs
* The including deck sets gain, the network's gain step.
.include $ROOT/spice/misfold_core.spice

* supply, reference current and Vref
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Iref vdd iref 10u
Rref vdd iref 100meg
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

* blocks as in misfold_amp
Xbias vdd 0 iref vbp vbpc vbnc vbn vbx vbt vbs vbd misfold_bias
Xcore vdd 0 vp vn op on xp xn vref vbp vbpc vbn vbx vbt vbs misfold_core
Vcode0 code0_s 0 0
Rcode0 code0_s code0 1k
Xdac vdd 0 xp xn code0 code0 code0 code0 code0 code0 code0 vbd misfold_trimdac
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Xcmp vdd 0 on op clk code0 cmp misfold_cmp
Ccmp cmp 0 5f
* network with its feedback ends at the break
Xnet vdd 0 inp inn vp vn brkp brkn g1 g0 misfold_fbnet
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

* differential break at the core outputs
Vip brkp op dc 0 ac 1
Vin brkn on dc 0 ac 1 180
Iip 0 brkp dc 0 ac 1
Iin 0 brkn dc 0 ac 1 180
.option method=gear reltol=1e-4
.save v(brkp) v(brkn) i(vip) i(vin)
.control
set num_threads=1
.endc
.include $ROOT/benches/loop_tian.inc
