test of the loop-gain measurement (Tian's method) on a loop of known gain and phase
* Differential two-pole loop from linear controlled sources: per half, A0 = 1000 with poles at
* 1 kHz and 10 MHz, unity feedback, a 10 kOhm load at the break. The half-circuit loop gain is
* T = 1000 (10k / 11k) / ((1 + jf/1k)(1 + jf/(10 MHz x 11/10))), so T(10 Hz) = 909.1 and
* |T| = 1 at 0.906 MHz with a phase margin of 85.4 deg (worked by hand from that expression).
* Run by tests/test_measure.sh, which holds the printed figures to those values.
* half p: the loop's driving node op, break node brkp; half n mirrors it
G1p 0 n1p 0 brkp 1m
R1p n1p 0 1meg
C1p n1p 0 159.15p
G2p 0 op n1p 0 1m
R2p op 0 1k
C2p op 0 15.915p
Rlp brkp 0 10k
G1n 0 n1n 0 brkn 1m
R1n n1n 0 1meg
C1n n1n 0 159.15p
G2n 0 on n1n 0 1m
R2n on 0 1k
C2n on 0 15.915p
Rln brkn 0 10k
Vip brkp op dc 0 ac 1
Vin brkn on dc 0 ac 1 180
Iip 0 brkp dc 0 ac 1
Iin 0 brkn dc 0 ac 1 180
.control
set num_threads=1
set hs = -1
.endc
.include ../../benches/loop_tian.inc
.end
