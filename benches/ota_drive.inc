* OTA configuration around the core

* supply, 0.5 Ohm of package and rail
* The deck sets vdd, vref and ac_dm (the AC magnitude of vd), and places the core between
* vp, vn, op, on and vref with its trim code at code0.
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
* Vref from a 1 kOhm buffer
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k noisy=0

* logic pins low, idle comparator as load
Vcode0 code0_s 0 0
Rcode0 code0_s code0 1k
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Xcmp vdd 0 on op clk code0 q misfold_cmp
Cq q 0 5f
* next stage, 1 pF cap_cmim per output
XCLp op 0 cap_cmim w=25.8u l=25.8u
XCLn on 0 cap_cmim w=25.8u l=25.8u

* inputs at 0.28 V, less the servo correction
Vd vd 0 dc 0 ac {ac_dm}
Bvp vp_s 0 V = 0.28 + 0.5*v(vd) - 0.5*v(sv)
Bvn vn_s 0 V = 0.28 - 0.5*v(vd) + 0.5*v(sv)
Rsp vp_s vp 1k noisy=0
Rsn vn_s vn 1k noisy=0
* slow output servo
* The 1e9 s time constant holds the outputs at Vref at DC only, so AC and transient runs
* see the open loop.
Bsv svin 0 V = v(op) - v(on)
Rsv svin sv 1e9 noisy=0
Csv sv 0 1
