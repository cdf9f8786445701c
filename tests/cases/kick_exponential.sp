kick recovery on known exponentials
* The sampling switch's gate passes half supply at 50.05 ns, when a 0.1 V kick starts to decay.
* With a 20 ns time constant from the positive full scale and 25 ns from the negative, the
* differential output enters the 0.3 mV band tau ln(0.1 / 0.3m) after the edge: 116.19 and
* 145.23 ns. Vlate adds a late disturbance; Vslow adds a slow tail. Three more runs from the
* positive full scale, written as gains 2, 8 and 16, have 10, 40 and 80 ns: 58.09, 232.38 and
* 464.75 ns.
.param tau_neg = 25n
Vtaup taup 0 20
Vsign sign 0 1
Vlate late 0 0
Vslow slow 0 0
Bdout dout 0 V = v(sign)*(0.3 - (time > 50.05n ? 0.1*exp(-(time - 50.05n)/(v(sign) > 0 ? v(taup)*1n : tau_neg)) : 0))
+ + v(late) + (time > 50.05n ? v(slow)*exp(-(time - 50.05n)/2u) : 0)
Boutp outp 0 V = 0.55 + v(dout)/2
Boutn outn 0 V = 0.55 - v(dout)/2
Bholdp holdp 0 V = time > 50.05n ? v(outp) : 0.55 - 0.15*v(sign)
Bholdn holdn 0 V = time > 50.05n ? v(outn) : 0.55 + 0.15*v(sign)
Vcon con 0 pwl(0 0 50n 0 50.1n 1.2)
Vconb conb 0 pwl(0 1.2 50n 1.2 50.1n 0)
Rdout dout 0 1meg
.control
set num_threads=1
tran 0.1n 2.05u 0 0.5n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb)
set appendwrite
alter vsign dc = -1
tran 0.1n 2.05u 0 0.5n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb)
alter vsign dc = 1
alter vtaup dc = 10
tran 0.1n 2.05u 0 0.5n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb)
alter vtaup dc = 40
tran 0.1n 2.05u 0 0.5n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb)
alter vtaup dc = 80
tran 0.1n 2.05u 0 0.5n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb)
.endc
.end
