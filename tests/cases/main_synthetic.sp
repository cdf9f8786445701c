whole-IP figures on synthetic waveforms
* supply, 500 uA once up
Vsup vdd 0 pwl(0 0 0.1u 0 1.1u 1.2)
Rload vdd 0 2.4k

* EN at 1.23 us, DONE at 5.00 us
* Both cross 0.6 V midway through a 1 ns edge, so done_us is 3.77.
Ven en 0 pwl(0 0 1.2295u 0 1.2305u 1.2)
Vdone done 0 pwl(0 0 4.9995u 0 5.0005u 1.2)

* 10 MHz clock, through 0.6 V falling 50.5 ns into each period
Vclk clk 0 pulse(0 1.2 0 1n 1n 49n 100n)

* outputs and inputs
* OUTP - OUTN is +8 mV until 3.8 us (offset_before_mv 2.0) and -1.2 mV from 4.5 us
* (offset_after_mv 0.3). A 50 mV input step at 5.6 us is followed by a linear ramp of the
* output to +200 mV at 5.7 us, held to the end at 10.1 us, so the gain is (200 + 1.2) / 50 =
* 4.024 and the output enters the 1 % band (2.012 mV) 99.0 ns and the 0.1 % band (0.2012 mV)
* 99.9 ns after the step.
Vop outp 0 pwl(0 0.554 3.8u 0.554 4.5u 0.5494 5.6u 0.5494 5.7u 0.65)
Von outn 0 pwl(0 0.546 3.8u 0.546 4.5u 0.5506 5.6u 0.5506 5.7u 0.45)
Vip inp 0 pwl(0 0.2 5.6u 0.2 5.601u 0.225)
Vin inn 0 pwl(0 0.2 5.6u 0.2 5.601u 0.175)

* code +37
Vsgn sgn 0 1.2
Vm0 m0 0 1.2
Vm1 m1 0 0
Vm2 m2 0 1.2
Vm3 m3 0 0
Vm4 m4 0 0
Vm5 m5 0 1.2
Vcmpen cmpen 0 0

* latch nodes and biases inside the amplifier
* The latch nodes part from 4.95 us and are 0.6 V apart at 4.952 us, 1.5 ns after CLK's
* fall at 4.9505 us, the first after DONE less 90 ns. VBP is 0.7975 V at the sign decision
* (EN + 2.52 us = 3.75 us) and 0.8 V at the end, 0.3125 % away; the other biases are flat.
.subckt synth_cmp vss
Vlp lp vss pwl(0 0.6 4.95u 0.6 4.954u 1.2)
Vln ln vss pwl(0 0.6 4.95u 0.6 4.954u 0)
.ends
.subckt synth_amp vss
Xcmp vss synth_cmp
Vbp vbp vss pwl(0 0.79 3u 0.79 4u 0.8)
Vbpc vbpc vss 0.7
Vbnc vbnc vss 0.6
Vbn vbn vss 0.5
Vbt vbt vss 0.4
Vbs vbs vss 0.3
Vbd vbd vss 0.25
.ends
Xamp 0 synth_amp

.save v(outp) v(outn) v(inp) v(inn) v(en) v(done) v(vdd) i(vsup) v(sgn) v(m0) v(m1) v(m2)
+ v(m3) v(m4) v(m5) v(cmpen) v(clk) v(xamp.xcmp.lp) v(xamp.xcmp.ln)
+ v(xamp.vbp) v(xamp.vbpc) v(xamp.vbnc) v(xamp.vbn) v(xamp.vbt) v(xamp.vbs) v(xamp.vbd)
.control
set num_threads=1
tran 1n 10.1u 0 1n
write main.raw
.endc
.end
