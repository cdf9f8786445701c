* Gain-step pins from {gain}
* G1 G0 = 00, 01, 10, 11 for 2, 4, 8, 16, each pin at VDD or 0 through 1 kOhm.
Vg1 g1_s 0 {gain >= 8 ? vdd : 0}
Rg1 g1_s g1 1k
Vg0 g0_s 0 {(gain == 4 || gain == 16) ? vdd : 0}
Rg0 g0_s g0 1k
