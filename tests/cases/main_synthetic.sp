test of the whole-IP transient's figures on synthetic waveforms of known answer
* VDD 0 -> 1.2 V at 0.1..1.1 us, loaded by 2.4 kOhm: 500 uA, idd_ua = 500. EN rises at
* 1.23 us and DONE at 4.20 us (both crossing 0.6 V midway through a 1 ns edge): done_us =
* 2.97. OUTP - OUTN: +8 mV until 3 us (offset_before_mv 2.0), -1.2 mV from 4 us
* (offset_after_mv 0.3), +200 mV from 5.2 us; INP - INN: 0 until 5.0 us, then 50 mV:
* gain = (200 + 1.2) / 50 = 4.024. Code at 4.9 us: SGN high, M0, M2 and M5 high: mag 37.
* The test also runs the mirrored offsets (before -8, after +1.2: the same magnitudes), a
* DONE at 4.85 us (only done_us printed) and no DONE at all (no figure).
Vsup vdd 0 pwl(0 0 0.1u 0 1.1u 1.2)
Rload vdd 0 2.4k
Ven en 0 pwl(0 0 1.2295u 0 1.2305u 1.2)
Vdone done 0 pwl(0 0 4.1995u 0 4.2005u 1.2)
Vop outp 0 pwl(0 0.554 3u 0.554 4u 0.5494 5.2u 0.5494 5.3u 0.65)
Von outn 0 pwl(0 0.546 3u 0.546 4u 0.5506 5.2u 0.5506 5.3u 0.45)
Vip inp 0 pwl(0 0.2 5.0u 0.2 5.001u 0.225)
Vin inn 0 pwl(0 0.2 5.0u 0.2 5.001u 0.175)
Vsgn sgn 0 1.2
Vm0 m0 0 1.2
Vm1 m1 0 0
Vm2 m2 0 1.2
Vm3 m3 0 0
Vm4 m4 0 0
Vm5 m5 0 1.2
Vcmpen cmpen 0 0
.control
set num_threads=1
tran 2n 6u 0 2n
.endc
.include ../../benches/main_figures.inc
.end
