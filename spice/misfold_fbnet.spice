* misfold_fbnet: gain-of-4 feedback network of the misfold SAR-ADC driver.
* Hand-written. IHP SG13G2: rhigh resistors, cap_cmim capacitors.
*
* Ports: INP INN VP VN OP ON
* Sign table (the design review, DR-7):
*   INP -> Rin -> VN,  OP -> Rf -> VN
*   INN -> Rin -> VP,  ON -> Rf -> VP
*   With OUTP = ON, OUTN = OP: OUTP - OUTN = +4 (INP - INN).
*
* Resistors: one rhigh unit of 150 kOhm, w=1u l=101.36u b=0, all units alike.
*   Rin = 1 unit, Rf = 4 units in series, each unit its own instance with the
*   same w and l: the 4:1 ratio holds by construction, whatever the sheet
*   resistance and its temperature coefficient do.
*   Unit value: rhigh 1360 Ohm/sq over an effective width of w - 0.08 um
*   (kit model: weff = w - 0.04u, xw = -0.04u) = 1478 Ohm per um of length,
*   plus 2 x 80 Ohm of head/contact resistance (rzspec 80e-6 / w):
*   (150000 - 160) / 1478.3 = 101.36 um  ->  150.0 kOhm at res_typ, 27 C
*   (112.5 kOhm res_bcs, 187.5 kOhm res_wcs at 27 C; TC1 -2300 ppm/K).
*   Width: w = 1u, not the 0.5u minimum. The kit's mismatch model gives a
*   unit sigma(dR/R) of 1.17 % at w=0.5u, 0.46 % at w=1u, 0.22 % at w=2u
*   (100 instances, res_typ_mismatch, seed 11), nearly 1/w. At w=1u the
*   closed-loop gain over 40 mismatched networks (ideal amplifier, scratch)
*   has sigma 0.016 (ratio 0.39 %), 3.969..4.040; at 0.5u about 2.5x that,
*   too wide for the 3.90..4.10 gain window over 30 samples. Wider than 1u
*   costs substrate capacitance (about 14 fF per unit at 1u, 58 fF along
*   each Rf), which loads Rf at the loop crossover (see Cf below).
*   Layout (not drawn here): the ten units of both sides in one row,
*   common-centroid and interleaved, e.g. D Fn Fp Fn Fp Rn Rp Fp Fn Fp Fn D
*   (R = Rin, F = an Rf unit, D = dummy), so linear gradients cancel in the
*   ratio and between the sides.
*   The rhigh bulk terminal: this port list has no VSS, so it is tied to the
*   global node 0, which is the chip's substrate (= VSS).
*
* Feedback capacitors: Cf (cap_cmim) across each Rf so that Rf Cf = Rin Cin,
*   cancelling the pole of Rin || Rf with the OTA's input capacitance Cin
*   (input pair gate + wiring, 0.1 to 0.2 pF per side). Lumped, Cin 0.15 pF
*   asks Cf = 0.15 pF / 4 = 37.5 fF. But each 1u-wide rhigh unit carries
*   about 14 fF to substrate, 58 fF spread along each Rf: with 37.5 fF the
*   feedback factor VN/OP sagged to 0.14 at 12 MHz (-11 deg at 5 MHz; scratch
*   AC bench, res_typ, cap_typ, 27 C). Cf = 55 fF restores it: VN/OP within
*   0.191..0.200 from DC to 12 MHz, phase within -0.4..+3.8 deg (0.21 and
*   +8 deg at 30 MHz). cmim w = l = 6u: 1.5 fF/um2 x 36 um2 + 40 aF/um x
*   24 um = 55.0 fF. Kit minimum for cmim: 1.14 um width and length (PCell
*   cmim_minLW, DRC MIM.a) and 1.30 um2 area (MIM.f): met by far.
*   Bottom plate (MINUS, the larger parasitic) on the driven output, top
*   plate (PLUS) on the virtual ground VN/VP.
*   Cin 0.10 pF: VN/OP rises to 0.23 at 12 MHz (phase lead); Cin 0.20 pF:
*   sags to 0.16 (-5.7 deg at 5 MHz). Re-tune Cf once the OTA's Cin is known.
*
* DC current: each side carries (Vref - Vin,cm) / (Rin + Rf) = 0.35 V /
*   750 kOhm = 0.47 uA at Vref 0.55 V, source CM 0.20 V (res_typ, 27 C);
*   0.32 uA (res_wcs, -40 C) to 0.71 uA (res_bcs, 85 C).

.subckt misfold_fbnet INP INN VP VN OP ON

* ---- side N: INP -> Rin -> VN, OP -> Rf -> VN
XRIN_N  INP VN  0 rhigh w=1u l=101.36u b=0 ; Rin, 1 unit (bulk: substrate, node 0 = VSS)
XRF_N1  OP  fn1 0 rhigh w=1u l=101.36u b=0 ; Rf unit 1 of 4
XRF_N2  fn1 fn2 0 rhigh w=1u l=101.36u b=0 ; Rf unit 2 of 4
XRF_N3  fn2 fn3 0 rhigh w=1u l=101.36u b=0 ; Rf unit 3 of 4
XRF_N4  fn3 VN  0 rhigh w=1u l=101.36u b=0 ; Rf unit 4 of 4
XCF_N   VN  OP  cap_cmim w=6u l=6u ; Cf = 55 fF: cancels the input pole at Cin 0.15 pF with Rf's own substrate C
Cw_fn1 fn1 0 2f ; estimated wire load
Cw_fn2 fn2 0 2f ; estimated wire load
Cw_fn3 fn3 0 2f ; estimated wire load

* ---- side P: INN -> Rin -> VP, ON -> Rf -> VP
XRIN_P  INN VP  0 rhigh w=1u l=101.36u b=0 ; Rin, 1 unit (bulk: substrate, node 0 = VSS)
XRF_P1  ON  fp1 0 rhigh w=1u l=101.36u b=0 ; Rf unit 1 of 4
XRF_P2  fp1 fp2 0 rhigh w=1u l=101.36u b=0 ; Rf unit 2 of 4
XRF_P3  fp2 fp3 0 rhigh w=1u l=101.36u b=0 ; Rf unit 3 of 4
XRF_P4  fp3 VP  0 rhigh w=1u l=101.36u b=0 ; Rf unit 4 of 4
XCF_P   VP  ON  cap_cmim w=6u l=6u ; Cf = 55 fF: cancels the input pole at Cin 0.15 pF with Rf's own substrate C
Cw_fp1 fp1 0 2f ; estimated wire load
Cw_fp2 fp2 0 2f ; estimated wire load
Cw_fp3 fp3 0 2f ; estimated wire load

.ends misfold_fbnet
