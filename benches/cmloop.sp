misfold cmloop: phase margin of the common-mode feedback loop, as used
* Row cm_stability (cmloop.pm_deg). The IP's blocks as in misfold_amp, with the core built from
* its two blocks so that the CM loop can be broken between the OTA's outputs and the CMFB's
* sense gates (brkp, brkn): Tian's method, common-mode injection. The outputs keep their loads
* (1 pF cap_cmim, comparator, network, wiring); the core's own wire loads are repeated here.
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Iref vdd iref 10u
Rref vdd iref 100meg
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k
Xbias vdd 0 iref vbp vbpc vbnc vbn vbt vbs vbd misfold_bias
Xota vdd 0 vp vn op on xp xn tp tn vbp vbpc vbnc vbn misfold_ota
Xcmfb vdd 0 brkp brkn vref tp tn vbt vbs misfold_cmfb
* misfold_core's wire loads (its shared nets and folding nodes), repeated from that file
Cw_core_op op 0 8f
Cw_core_on on 0 8f
Cw_core_tp tp 0 5f
Cw_core_tn tn 0 5f
Cw_core_xp xp 0 5f
Cw_core_xn xn 0 5f
Vcode0 code0_s 0 0
Rcode0 code0_s code0 1k
Xdac vdd 0 xp xn code0 code0 code0 code0 code0 code0 code0 vbd misfold_trimdac
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Xcmp vdd 0 on op clk code0 cmp misfold_cmp
Ccmp cmp 0 5f
Xnet inp inn vp vn op on misfold_fbnet
Vinp inp_s 0 0.2
Vinn inn_s 0 0.2
Rinp inp_s inp 1k
Rinn inn_s inn 1k
* misfold_amp's wire loads
Cw_outp on 0 10f
Cw_outn op 0 10f
Cw_vp vp 0 5f
Cw_vn vn 0 5f
Cw_xp xp 0 5f
Cw_xn xn 0 5f
Cw_vbd vbd 0 10f
XCLp op 0 cap_cmim w=25.8u l=25.8u
XCLn on 0 cap_cmim w=25.8u l=25.8u
* break: voltage from the OTA's output to the CMFB's sense gate, current into the gate's side
Vip brkp op dc 0 ac 1
Vin brkn on dc 0 ac 1
Iip 0 brkp dc 0 ac 1
Iin 0 brkn dc 0 ac 1
.option method=gear reltol=1e-4
.control
set num_threads=1
set hs = 1
.endc
.include $ROOT/benches/loop_tian.inc
.end
