misfold model: block simulations that give the model's parameters

* supply, reference current and Vref
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.5
Iref vdd iref 10u
Rref vdd iref 100meg
Vvref vref_s 0 {vref}
Rvref vref_s vref 1k

* OTA, CMFB and bias as in misfold_core
* The model bench adds the corner's models and the blocks' netlists. The OTA and CMFB are
* their schematics with the drawn core's wiring added, so the model's match with the
* extracted core's open loop also holds the schematic and the layout together.
Xbias vdd 0 iref vbp vbpc vbnc vbn vbx vbt vbs vbd misfold_bias
Xota vdd 0 vp vn op on xp xn tp tn vbp vbpc vbn vbx misfold_ota
Xcmfb vdd 0 op on vref tp tn vbt vbs vbp vbpc vbn misfold_cmfb
Cw_core_op op 0 46f
Cw_core_on on 0 47f
Cw_core_tp tp 0 56f
Cw_core_tn tn 0 59f
Cw_core_xp xp 0 60f
Cw_core_xn xn 0 65f

* trim DAC, its pins driven through 1 kOhm
Xdac vdd 0 xp xn sgn m0 m1 m2 m3 m4 m5 vbd misfold_trimdac
Vsgn sgn_s 0 0
Vmag mag_s 0 0
Rsgn sgn_s sgn 1k
Rm0 mag_s m0 1k
Rm1 mag_s m1 1k
Rm2 mag_s m2 1k
Rm3 mag_s m3 1k
Rm4 mag_s m4 1k
Rm5 mag_s m5 1k

* inputs at 0.28 V common mode through 1 kOhm, differential input vid
Vid vid 0 dc 0 ac 0
Bvp vp_s 0 V = 0.28 + 0.5*v(vid)
Bvn vn_s 0 V = 0.28 - 0.5*v(vid)
Rsp vp_s vp 1k
Rsn vn_s vn 1k

* the next stage alone, as the OTA configuration loads the outputs
Vlp lp 0 dc {vref} ac 0.5
Vln ln 0 dc {vref} ac 0.5 180
Vclk clk_s 0 {vdd}
Rclk clk_s clk 1k
Renl enl 0 1k
Xcmpl vdd 0 ln lp clk enl ql misfold_cmp
Cql ql 0 5f
XCLp lp 0 cap_cmim w=25.8u l=25.8u
XCLn ln 0 cap_cmim w=25.8u l=25.8u

* outputs held at Vref + oc +- od/2; i(vhp) and i(vhn) flow into the OTA
Vod od 0 dc 0 ac 0
Voc oc 0 dc 0
Bhp hp_s 0 V = v(vref) + v(oc) + 0.5*v(od)
Bhn hn_s 0 V = v(vref) + v(oc) - 0.5*v(od)
Vhp hp_s op 0
Vhn hn_s on 0

.option method=gear reltol=1e-4
.control
set num_threads=1

* sweep the input, outputs at Vref
dc vid -0.3 0.3 0.002
write model_gm.raw v(vid) i(vhp) i(vhn)

* sweep the held differential output over the rails
dc vod -1.1 1.1 0.01
write model_ro.raw v(od) v(op) v(on) i(vhp) i(vhn)

* sweep the held common mode
dc voc -0.4 0.4 0.005
write model_cm.raw v(oc) i(vhp) i(vhn)

* transconductance and input admittance against frequency, outputs shorted for AC
alter @vid[acmag] = 1
ac dec 40 1k 10g
write model_gm_ac.raw i(vhp) i(vhn) v(vp) v(vn) v(vp_s) v(vn_s)

* output admittance, inputs held
alter @vid[acmag] = 0
alter @vod[acmag] = 1
ac dec 20 100k 100meg
write model_yout.raw i(vhp) i(vhn) i(vlp) i(vln)

* trim code +63, then -63
op
let vdd_now = v(vdd_s)
alter vmag dc = $&vdd_now
alter vsgn dc = $&vdd_now
op
write model_trim_pos.raw i(vhp) i(vhn)
alter vsgn dc = 0
op
write model_trim_neg.raw i(vhp) i(vhn)
.endc
.end
