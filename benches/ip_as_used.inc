* the IP as used
* source at 0.20 V through 1 kOhm a side, 1 pF per output, logic pins through 1 kOhm

Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Iref vdd iref 10u
Rref vdd iref 100meg
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

Xamp vdd 0 inp inn outp outn vref iref clk cmpen sgn m0 m1 m2 m3 m4 m5 g1 g0 cmp misfold_amp
XCLp outp 0 cap_cmim w=25.8u l=25.8u
XCLn outn 0 cap_cmim w=25.8u l=25.8u
Ccmp cmp 0 5f

* source: 0.20 V common mode and the differential input vdiff (a deck may sweep Vdiff)
Vdiff vdiff 0 0
Binp inp_s 0 V = 0.2 + 0.5*v(vdiff)
Binn inn_s 0 V = 0.2 - 0.5*v(vdiff)
Rinp inp_s inp 1k
Rinn inn_s inn 1k

* the logic's pins, 0 V or VDD, through 1 kOhm: CLK high, CMPEN low, and the trim code from
* the signed code c at node code (Vcode): SGN = 1 for c > 0, M5..M0 = |c| in binary
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Vcmpen cmpen_s 0 0
Rcmpen cmpen_s cmpen 1k
* gain step 4: G1 G0 = 01
Vg1 g1_s 0 0
Rg1 g1_s g1 1k
Vg0 g0_s 0 {vdd}
Rg0 g0_s g0 1k
Vcode code 0 0

* code decoder
* At an integer c every pin sits exactly at 0 V or VDD. Between two codes the pins that
* change move on their own path, so that a DC sweep of Vcode in 32 steps per code can follow
* the DAC's steering logic through its trip point. There a half cell's current changes side
* within 1 to 3 mV of the pin voltage while the half's drain swings by up to 0.5 V, and a
* Newton step from one side of that window to the other does not converge. Each path crosses
* the trip point (node trip, a fraction of VDD) halfway between the codes, with steps that
* grow by 1.46 per step away from it, from about 0.6 mV. SGN turns on in the first eighth of
* the step from 0 to 1, while M0 is still far below the trip point.
Vtrip trip 0 0.5
.func bitof(n, k) {floor(abs(n)/pow(2, k)) - 2*floor(abs(n)/pow(2, k + 1))}
.func rise(f, t) {f >= 1 ? 1 : f < 0.5 ? t*(1 - (exp(6*(1 - 2*f)) - 1)/(exp(6) - 1)) : t + (1 - t)*(exp(6*(2*f - 1)) - 1)/(exp(6) - 1)}
.func pin(c, k, t) {bitof(floor(c), k)*bitof(floor(c) + 1, k) + (1 - bitof(floor(c), k))*bitof(floor(c) + 1, k)*rise(c - floor(c), t) + bitof(floor(c), k)*(1 - bitof(floor(c) + 1, k))*rise(1 - c + floor(c), t)}
Bsgn sgn_s 0 V = {vdd}*min(max(8*v(code), 0), 1)
Bm0 m0_s 0 V = {vdd}*pin(v(code), 0, v(trip))
Bm1 m1_s 0 V = {vdd}*pin(v(code), 1, v(trip))
Bm2 m2_s 0 V = {vdd}*pin(v(code), 2, v(trip))
Bm3 m3_s 0 V = {vdd}*pin(v(code), 3, v(trip))
Bm4 m4_s 0 V = {vdd}*pin(v(code), 4, v(trip))
Bm5 m5_s 0 V = {vdd}*pin(v(code), 5, v(trip))
Rsgn sgn_s sgn 1k
Rm0 m0_s m0 1k
Rm1 m1_s m1 1k
Rm2 m2_s m2 1k
Rm3 m3_s m3 1k
Rm4 m4_s m4 1k
Rm5 m5_s m5 1k
