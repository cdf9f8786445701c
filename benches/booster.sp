misfold booster: phase margin of the cascode boosters' local loops

.param gain = 4

* core and network
* benches/booster.py writes the extracted core's copy misfold_core_gpbreak, in which the
* NMOS cascodes' gates are the ports BRKP and BRKN and the boosters' outputs are GP and GN.
Xcore vdd 0 vp vn op on xp xn vref vbp vbpc vbn vbx vbt vbs brkp brkn gp gn misfold_core_gpbreak
Xnet vdd 0 inp inn vp vn op on g1 g0 misfold_fbnet
.include $ROOT/benches/loop_around.inc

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
