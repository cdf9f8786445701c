* OTA configuration (architecture decision 9), shared by the ol, noise and cmstep benches.
* Core, bias generator, trim DAC at code 0 and the idle comparator, as in the IP, but no
* feedback network: the OTA inputs sit at 0.28 V through the bench's source resistance, and a
* slow differential servo (time constant 1e9 s) holds the outputs at Vref at DC. The servo is
* far below every frequency of interest, so the AC and transient runs see the open loop.
* Each output carries 1 pF of cap_cmim (the ADC's sampling capacitor) and the comparator.
* Needs {vdd}, {vref}; the analysis deck defines the parameter ac_dm (AC amplitude of vd).

* supply through 0.5 Ohm of package and rail resistance
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
* bench reference current: 10 uA from the rail into IREF, 100 MOhm output resistance
Iref vdd iref 10u
Rref vdd iref 100meg
* Vref from a reference buffer of 1 kOhm output resistance
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k noisy=0

Xbias vdd 0 iref vbp vbpc vbnc vbn vbt vbs vbd misfold_bias
Xcore vdd 0 vp vn op on xp xn vref vbp vbpc vbnc vbn vbt vbs misfold_core
* trim DAC at code 0: the logic's outputs low, through a 1 kOhm cell output resistance
Vcode0 code0_s 0 0
Rcode0 code0_s code0 1k
Xdac vdd 0 xp xn code0 code0 code0 code0 code0 code0 code0 vbd misfold_trimdac
* comparator idle (CLK high, EN low): its inputs load the outputs (OUTP = ON, OUTN = OP)
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Xcmp vdd 0 on op clk code0 q misfold_cmp
Cq q 0 5f
* the next stage: 1 pF cap_cmim per output (25.8 um square at 1.5 fF/um2)
XCLp op 0 cap_cmim w=25.8u l=25.8u
XCLn on 0 cap_cmim w=25.8u l=25.8u

* inputs: common mode 0.28 V, differential vd, less the servo's correction sv
Vd vd 0 dc 0 ac {ac_dm}
Bvp vp_s 0 V = 0.28 + 0.5*v(vd) - 0.5*v(sv)
Bvn vn_s 0 V = 0.28 - 0.5*v(vd) + 0.5*v(sv)
Rsp vp_s vp 1k noisy=0
Rsn vn_s vn 1k noisy=0
* slow servo: sv follows OP - ON with a 1e9 s time constant (an ideal bench element)
Bsv svin 0 V = v(op) - v(on)
Rsv svin sv 1e9 noisy=0
Csv sv 0 1
