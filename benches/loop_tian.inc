* Tian's two injection runs, written to loop.raw
* needs sources Vip, Vin into brkp, brkn and Iip, Iin at AC 1
.control

* inject voltage
alter @iip[acmag] = 0
alter @iin[acmag] = 0
ac dec 40 10 10g
write loop.raw v(brkp) v(brkn) i(vip) i(vin)

* inject current
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
set appendwrite
ac dec 40 10 10g
write loop.raw v(brkp) v(brkn) i(vip) i(vin)
.endc
