Tian loop gain on a known two-pole loop
* half p, driving node op
* Each half has A0 = 1000, poles at 1 kHz and 10 MHz and a 10 kOhm load at the break, so
* T = 1000 (10k / 11k) / ((1 + jf/1k)(1 + jf/11 MHz)). T(10 Hz) is 909.1, and |T| = 1 at
* 0.906 MHz with 85.4 deg of phase margin.
G1p 0 n1p 0 brkp 1m
R1p n1p 0 1meg
C1p n1p 0 159.15p
G2p 0 op n1p 0 1m
R2p op 0 1k
C2p op 0 15.915p
Rlp brkp 0 10k
* half n, driving node on
G1n 0 n1n 0 brkn 1m
R1n n1n 0 1meg
C1n n1n 0 159.15p
G2n 0 on n1n 0 1m
R2n on 0 1k
C2n on 0 15.915p
Rln brkn 0 10k
* differential break
Vip brkp op dc 0 ac 1
Vin brkn on dc 0 ac 1 180
Iip 0 brkp dc 0 ac 1
Iin 0 brkn dc 0 ac 1 180
* a reference for the common-mode error that cmloop's post reads
Vref vref 0 0
.save v(brkp) v(brkn) i(vip) i(vin) v(op) v(on) v(vref)
.control
set num_threads=1
op
write op.raw v(op) v(on) v(vref)
.endc
.include ../../benches/loop_tian.inc
.end
