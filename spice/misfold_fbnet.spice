* misfold_fbnet: compensated feedback network with gain steps 2, 4, 8 and 16
.subckt misfold_fbnet VDD VSS INP INN VP VN OP ON G1 G0

* gain decoder, G1 G0 = 00 01 10 11 for 2 4 8 16
* Static CMOS from the logic pins; each output drives one tap switch per side.
XMGI1P G1B G1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGI1N G1B G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGI0P G0B G0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGI0N G0B G0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNOR2 VDD VSS G1 G0 S2 misfold_fbnet_nor
XNOR4 VDD VSS G1 G0B S4 misfold_fbnet_nor
XNOR8 VDD VSS G1B G0 S8 misfold_fbnet_nor
XNOR16 VDD VSS G1B G0B S16 misfold_fbnet_nor

* side N
* Rin and the Rf ladder are 150 kOhm rhigh units (1 um wide for 0.46 % unit mismatch), so
* each ratio holds over process and temperature. From OP the ladder runs through 2, 2, 4
* and 8 units to the taps T2, T4, T8 and T16; the selected tap joins VN.
XRIN_N  INP VN  VSS rhigh w=1u l=101.36u b=0
XRF_N1  OP   fn1  VSS rhigh w=1u l=101.36u b=0
XRF_N2  fn1  tn2  VSS rhigh w=1u l=101.36u b=0
XRF_N3  tn2  fn3  VSS rhigh w=1u l=101.36u b=0
XRF_N4  fn3  tn4  VSS rhigh w=1u l=101.36u b=0
XRF_N5  tn4  fn5  VSS rhigh w=1u l=101.36u b=0
XRF_N6  fn5  fn6  VSS rhigh w=1u l=101.36u b=0
XRF_N7  fn6  fn7  VSS rhigh w=1u l=101.36u b=0
XRF_N8  fn7  tn8  VSS rhigh w=1u l=101.36u b=0
XRF_N9  tn8  fn9  VSS rhigh w=1u l=101.36u b=0
XRF_N10 fn9  fn10 VSS rhigh w=1u l=101.36u b=0
XRF_N11 fn10 fn11 VSS rhigh w=1u l=101.36u b=0
XRF_N12 fn11 fn12 VSS rhigh w=1u l=101.36u b=0
XRF_N13 fn12 fn13 VSS rhigh w=1u l=101.36u b=0
XRF_N14 fn13 fn14 VSS rhigh w=1u l=101.36u b=0
XRF_N15 fn14 fn15 VSS rhigh w=1u l=101.36u b=0
XRF_N16 fn15 tn16 VSS rhigh w=1u l=101.36u b=0

* ladder capacitors, 750 fF cmim units
* Every segment has the time constant of Rin with all of VN's capacitance (0.9 us at tt), so the
* divider is compensated at every tap: 4, 4, 2 and 1 units from OP. The rhigh units' own
* substrate capacitance (about 7 fF at each end of a unit) loads the taps, and the feedback
* factor at 1 MHz fell by 1.9 % at gain 8 and 8.4 % at gain 16, so the last two segments
* carry a trim capacitor each (66 and 137 fF), set at tt.
XCF_N1 OP  tn2  cap_cmim w=22.31u l=22.31u
XCF_N2 OP  tn2  cap_cmim w=22.31u l=22.31u
XCF_N3 OP  tn2  cap_cmim w=22.31u l=22.31u
XCF_N4 OP  tn2  cap_cmim w=22.31u l=22.31u
XCF_N5 tn2 tn4  cap_cmim w=22.31u l=22.31u
XCF_N6 tn2 tn4  cap_cmim w=22.31u l=22.31u
XCF_N7 tn2 tn4  cap_cmim w=22.31u l=22.31u
XCF_N8 tn2 tn4  cap_cmim w=22.31u l=22.31u
XCF_N9 tn4 tn8  cap_cmim w=22.31u l=22.31u
XCF_N10 tn4 tn8  cap_cmim w=22.31u l=22.31u
XCF_N11 tn4 tn8  cap_cmim w=6.58u l=6.58u
XCF_N12 tn8 tn16 cap_cmim w=22.31u l=22.31u
XCF_N13 tn8 tn16 cap_cmim w=9.5u l=9.5u

* Cr across Rin
* Six units and a trim capacitor make Cr, 5.15 pF. With the OTA's input capacitance (0.55 pF
* with its wiring) and the network's own parasitics VN carries 6 pF, four times the ladder's
* 1.5 pF at gain 4, so the feedback factor is flat. The trim capacitor was set at tt by the
* output's creep after a trim step (0.1 % left from 200 ns to 2 us). cap_cmim's corners move
* Cr and the ladder but not the gate capacitance, which leaves +0.8 to +1.0 % at ss and -0.7
* to -1.2 % at ff.
XCR_N1 INP VN cap_cmim w=22.31u l=22.31u
XCR_N2 INP VN cap_cmim w=22.31u l=22.31u
XCR_N3 INP VN cap_cmim w=22.31u l=22.31u
XCR_N4 INP VN cap_cmim w=22.31u l=22.31u
XCR_N5 INP VN cap_cmim w=22.31u l=22.31u
XCR_N6 INP VN cap_cmim w=22.31u l=22.31u
XCR_N7 INP VN cap_cmim w=20.7u l=20.7u

* tap switches
* They carry the feedback current, so Ron (about 0.2 kOhm at ss_cold) is kept below 0.1 %
* of the 300 kOhm at gain 2. VN sits near 0.28 V, where an NMOS alone conducts well.
XMSW_N2  tn2  S2  VN VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.2p ps=13.4u pd=6.48u
XMSW_N4  tn4  S4  VN VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.2p ps=13.4u pd=6.48u
XMSW_N8  tn8  S8  VN VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.2p ps=13.4u pd=6.48u
XMSW_N16 tn16 S16 VN VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.2p ps=13.4u pd=6.48u

* side P
XRIN_P  INN VP  VSS rhigh w=1u l=101.36u b=0
XRF_P1  ON   fp1  VSS rhigh w=1u l=101.36u b=0
XRF_P2  fp1  tp2  VSS rhigh w=1u l=101.36u b=0
XRF_P3  tp2  fp3  VSS rhigh w=1u l=101.36u b=0
XRF_P4  fp3  tp4  VSS rhigh w=1u l=101.36u b=0
XRF_P5  tp4  fp5  VSS rhigh w=1u l=101.36u b=0
XRF_P6  fp5  fp6  VSS rhigh w=1u l=101.36u b=0
XRF_P7  fp6  fp7  VSS rhigh w=1u l=101.36u b=0
XRF_P8  fp7  tp8  VSS rhigh w=1u l=101.36u b=0
XRF_P9  tp8  fp9  VSS rhigh w=1u l=101.36u b=0
XRF_P10 fp9  fp10 VSS rhigh w=1u l=101.36u b=0
XRF_P11 fp10 fp11 VSS rhigh w=1u l=101.36u b=0
XRF_P12 fp11 fp12 VSS rhigh w=1u l=101.36u b=0
XRF_P13 fp12 fp13 VSS rhigh w=1u l=101.36u b=0
XRF_P14 fp13 fp14 VSS rhigh w=1u l=101.36u b=0
XRF_P15 fp14 fp15 VSS rhigh w=1u l=101.36u b=0
XRF_P16 fp15 tp16 VSS rhigh w=1u l=101.36u b=0
XCF_P1 ON  tp2  cap_cmim w=22.31u l=22.31u
XCF_P2 ON  tp2  cap_cmim w=22.31u l=22.31u
XCF_P3 ON  tp2  cap_cmim w=22.31u l=22.31u
XCF_P4 ON  tp2  cap_cmim w=22.31u l=22.31u
XCF_P5 tp2 tp4  cap_cmim w=22.31u l=22.31u
XCF_P6 tp2 tp4  cap_cmim w=22.31u l=22.31u
XCF_P7 tp2 tp4  cap_cmim w=22.31u l=22.31u
XCF_P8 tp2 tp4  cap_cmim w=22.31u l=22.31u
XCF_P9 tp4 tp8  cap_cmim w=22.31u l=22.31u
XCF_P10 tp4 tp8  cap_cmim w=22.31u l=22.31u
XCF_P11 tp4 tp8  cap_cmim w=6.58u l=6.58u
XCF_P12 tp8 tp16 cap_cmim w=22.31u l=22.31u
XCF_P13 tp8 tp16 cap_cmim w=9.5u l=9.5u
XCR_P1 INN VP cap_cmim w=22.31u l=22.31u
XCR_P2 INN VP cap_cmim w=22.31u l=22.31u
XCR_P3 INN VP cap_cmim w=22.31u l=22.31u
XCR_P4 INN VP cap_cmim w=22.31u l=22.31u
XCR_P5 INN VP cap_cmim w=22.31u l=22.31u
XCR_P6 INN VP cap_cmim w=22.31u l=22.31u
XCR_P7 INN VP cap_cmim w=20.7u l=20.7u
XMSW_P2  tp2  S2  VP VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.2p ps=13.4u pd=6.48u
XMSW_P4  tp4  S4  VP VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.2p ps=13.4u pd=6.48u
XMSW_P8  tp8  S8  VP VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.2p ps=13.4u pd=6.48u
XMSW_P16 tp16 S16 VP VSS sg13_lv_nmos w=10u l=0.3u ng=2 as=1.7p ad=1.2p ps=13.4u pd=6.48u

* estimated wire loads
Cw_tn2 tn2 VSS 5f
Cw_tn4 tn4 VSS 5f
Cw_tn8 tn8 VSS 5f
Cw_tn16 tn16 VSS 5f
Cw_tp2 tp2 VSS 5f
Cw_tp4 tp4 VSS 5f
Cw_tp8 tp8 VSS 5f
Cw_tp16 tp16 VSS 5f
Cw_s2 S2 VSS 10f
Cw_s4 S4 VSS 10f
Cw_s8 S8 VSS 10f
Cw_s16 S16 VSS 10f
.ends misfold_fbnet

* two-input NOR of the gain decoder
.subckt misfold_fbnet_nor VDD VSS A B Y
XMPA mid A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u
XMPB Y   B mid VDD sg13_lv_pmos w=2u l=0.13u as=0.38p ad=0.68p ps=2.38u pd=4.68u
XMNA Y   A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB Y   B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends misfold_fbnet_nor
