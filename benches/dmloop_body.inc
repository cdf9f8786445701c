* Differential loop of the IP, broken at the core outputs
* The including deck sets gain, the network's gain step.
.include $ROOT/spice/misfold_core.spice

* core, and the network with its feedback ends at the break
Xcore vdd 0 vp vn op on xp xn vref vbp vbpc vbn vbx vbt vbs misfold_core
Xnet vdd 0 inp inn vp vn brkp brkn g1 g0 misfold_fbnet
.include $ROOT/benches/loop_around.inc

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
