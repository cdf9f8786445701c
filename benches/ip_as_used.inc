* The IP as used (architecture decision 9), shared by the cmdc and trim benches: the whole
* misfold_amp with its feedback network, the source's common mode at 0.20 V through 1 kOhm per
* side, 1 pF cap_cmim per output (the ADC's sampling capacitor), the logic's pins driven
* through 1 kOhm (a logic cell's output resistance): CLK high and CMPEN low (comparator idle),
* the trim code from the signed code c at node code (Vcode, 0 unless a deck sweeps it).

Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Iref vdd iref 10u
Rref vdd iref 100meg
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

Xamp vdd 0 inp inn outp outn vref iref clk cmpen sgn m0 m1 m2 m3 m4 m5 cmp misfold_amp
XCLp outp 0 cap_cmim w=25.8u l=25.8u
XCLn outn 0 cap_cmim w=25.8u l=25.8u
Ccmp cmp 0 5f

* source: 0.20 V common mode and the differential input vdiff (a deck may sweep Vdiff)
Vdiff vdiff 0 0
Binp inp_s 0 V = 0.2 + 0.5*v(vdiff)
Binn inn_s 0 V = 0.2 - 0.5*v(vdiff)
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* the logic's pins, 0 V or VDD: CLK high, CMPEN low, the trim code from the signed code c at
* node code (Vcode, in code units): SGN = 1 for c > 0, M5..M0 = |c| in binary. A deck sweeps
* Vcode with .dc so that each code starts from the last one's solution.
.func trimbit(n, k) {floor(floor(abs(n) + 0.5)/pow(2, k)) - 2*floor(floor(abs(n) + 0.5)/pow(2, k + 1))}
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Vcmpen cmpen_s 0 0
Rcmpen cmpen_s cmpen 1k
Vcode code 0 0
Bsgn sgn_s 0 V = {vdd} * u(v(code) - 0.5)
Bm0 m0_s 0 V = {vdd} * trimbit(v(code), 0)
Bm1 m1_s 0 V = {vdd} * trimbit(v(code), 1)
Bm2 m2_s 0 V = {vdd} * trimbit(v(code), 2)
Bm3 m3_s 0 V = {vdd} * trimbit(v(code), 3)
Bm4 m4_s 0 V = {vdd} * trimbit(v(code), 4)
Bm5 m5_s 0 V = {vdd} * trimbit(v(code), 5)
Rsgn sgn_s sgn 1k
Rm0 m0_s m0 1k
Rm1 m1_s m1 1k
Rm2 m2_s m2 1k
Rm3 m3_s m3 1k
Rm4 m4_s m4 1k
Rm5 m5_s m5 1k
