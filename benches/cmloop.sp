misfold cmloop: common-mode loop phase margin

.param gain = 4

* core and network
* benches/cmloop.py writes the extracted core's copy misfold_core_cmbreak, in which the DDA
* sense gates are the ports BRKP and BRKN.
Xcore vdd 0 vp vn op on xp xn vref vbp vbpc vbn vbx vbt vbs brkp brkn misfold_core_cmbreak
Xnet vdd 0 inp inn vp vn op on g1 g0 misfold_fbnet
.include $ROOT/benches/loop_around.inc

* common-mode break at the CMFB sense gates
Vip brkp op dc 0 ac 1
Vin brkn on dc 0 ac 1
Iip 0 brkp dc 0 ac 1
Iin 0 brkn dc 0 ac 1
.option method=gear reltol=1e-4
.save v(brkp) v(brkn) i(vip) i(vin) v(op) v(on) v(vref)
.control
set num_threads=1

* keep the operating point
op
write op.raw v(op) v(on) v(vref)
.endc
.include $ROOT/benches/loop_tian.inc
.end
