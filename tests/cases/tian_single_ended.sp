Tian loop gain of one single-ended two-pole loop
* A0 = 1000, poles at 1 kHz and 10 MHz and a 10 kOhm load at the break, as each half of
* tian_two_pole.sp: T(10 Hz) is 909.1, and |T| = 1 at 0.906 MHz with 85.4 deg of margin.
G1p 0 n1p 0 brkp 1m
R1p n1p 0 1meg
C1p n1p 0 159.15p
G2p 0 op n1p 0 1m
R2p op 0 1k
C2p op 0 15.915p
Rlp brkp 0 10k
* break
Vip brkp op dc 0 ac 1
Iip 0 brkp dc 0 ac 0
.save v(brkp) i(vip)
.control
set num_threads=1

* inject voltage, then current
ac dec 40 10 10g
write loop.raw v(brkp) i(vip)
alter @vip[acmag] = 0
alter @iip[acmag] = 1
set appendwrite
ac dec 40 10 10g
write loop.raw v(brkp) i(vip)
.endc
.end
