misfold booster: phase margin of the cascode boosters' local loops

* supply, reference current and Vref
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Iref vdd iref 10u
Rref vdd iref 100meg
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

* blocks as in misfold_amp
* benches/booster.py writes the extracted core's copy misfold_core_gpbreak, in which the
* NMOS cascodes' gates are the ports BRKP and BRKN and the boosters' outputs are GP and GN.
Xbias vdd 0 iref vbp vbpc vbnc vbn vbx vbt vbs vbd misfold_bias
Xcore vdd 0 vp vn op on xp xn vref vbp vbpc vbn vbx vbt vbs brkp brkn gp gn misfold_core_gpbreak
Vcode0 code0_s 0 0
Rcode0 code0_s code0 1k
Xdac vdd 0 xp xn code0 code0 code0 code0 code0 code0 code0 vbd misfold_trimdac
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Xcmp vdd 0 on op clk code0 cmp misfold_cmp
Ccmp cmp 0 5f
Xnet vdd 0 inp inn vp vn op on g1 g0 misfold_fbnet
* gain step 4: G1 G0 = 01
Vg1 g1_s 0 0
Rg1 g1_s g1 1k
Vg0 g0_s 0 {vdd}
Rg0 g0_s g0 1k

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

* a break at each side's cascode gates
Vip brkp gp dc 0 ac 1
Iip 0 brkp dc 0 ac 0
Vin brkn gn dc 0 ac 0
Iin 0 brkn dc 0 ac 0
.option method=gear reltol=1e-4
.save v(brkp) v(brkn) i(vip) i(vin) v(op) v(on) v(vref) v(xp) v(xn) v(gp) v(gn) v(vbx)
.control
set num_threads=1

* keep the operating point
op
write op.raw v(op) v(on) v(vref) v(xp) v(xn) v(gp) v(gn) v(vbx)

* side P, the other loop closed: inject voltage, then current
ac dec 40 10 10g
write loop_p.raw v(brkp) i(vip)
alter @vip[acmag] = 0
alter @iip[acmag] = 1
set appendwrite
ac dec 40 10 10g
write loop_p.raw v(brkp) i(vip)
unset appendwrite

* side N
alter @iip[acmag] = 0
alter @vin[acmag] = 1
ac dec 40 10 10g
write loop_n.raw v(brkn) i(vin)
alter @vin[acmag] = 0
alter @iin[acmag] = 1
set appendwrite
ac dec 40 10 10g
write loop_n.raw v(brkn) i(vin)
unset appendwrite

* both sides in phase, so the boosters' common mode
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 40 10 10g
write loop_cm.raw v(brkp) v(brkn) i(vip) i(vin)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
set appendwrite
ac dec 40 10 10g
write loop_cm.raw v(brkp) v(brkn) i(vip) i(vin)
unset appendwrite

* both sides in antiphase
alter @vin[acphase] = 180
alter @iin[acphase] = 180
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 40 10 10g
write loop_dm.raw v(brkp) v(brkn) i(vip) i(vin)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
set appendwrite
ac dec 40 10 10g
write loop_dm.raw v(brkp) v(brkn) i(vip) i(vin)
.endc
.end
