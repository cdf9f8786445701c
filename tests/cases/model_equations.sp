model equations: the OTA model around its operating point
* gm 1 mS, ro 2 MOhm (gain 2000, 66.02 dB), cout 1 pF with no second pole in reach
* (crossover 159.2 MHz), trim step 0.2 mV, outputs at Vref 0.6 V.
.model mota misfold_ota_model gm=1m vlin=0.1 fp2=100g ro=2meg vk=10 cout=1p gmcm=1m
+ islew=50u tstep=0.2m vlo=0.2 vhead=0.3 gclamp=1m vramp=0.1
Vdd vdd 0 1.2
Vref vref 0 0.6
Vd vd 0 dc 0 ac 1
Bvp vp 0 V = 0.3 + 0.5*v(vd) - 0.5*v(sv)
Bvn vn 0 V = 0.3 - 0.5*v(vd) + 0.5*v(sv)
Bsv svin 0 V = v(op) - v(on)
Rsv svin sv 1e9
Csv sv 0 1
Vsgn sgn 0 0
Vmag mag 0 0
Nota vdd 0 vp vn op on vref sgn mag mag mag mag mag mag mota
.control
set num_threads=1
op
write model_op.raw v(op) v(on) v(vref)
ac dec 40 1 10g
write model_ac.raw v(op) v(on)

* code +63 and -63 with the input shorted and no servo
alter vmag dc = 1.2
alter vsgn dc = 1.2
op
write model_trim_pos.raw v(op) v(on) v(sv)
alter vsgn dc = 0
op
write model_trim_neg.raw v(op) v(on) v(sv)
.endc
.end
