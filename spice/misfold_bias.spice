* misfold_bias -- bias generator of the misfold core, IHP SG13G2 lv MOS, hand-written.
* A bench reference current of 10 uA flows INTO pin IREF (from a source tied to VDD)
* into an NMOS diode, and every bias is mirrored from it; there is no self-biased loop.
* Wide-swing cascode biases: VBPC sets the top sources' Vsd near 0.23 V; VBNC
* cascodes this block's own NMOS mirrors (the OTA's NMOS cascodes are regulated by
* boosters, see misfold_ota.spice).
* CM balance (architecture decision 3, DR-4), per output of the OTA:
*   Itop = Ibranch + It/2    and    Isink = Itail/2 + Ibranch + Itrim/2
* so Isink = Itail/2 + Itop - It/2 + Itrim/2. VBN comes from a 2/21 replica of the
* folding sink and its regulated cascode, fed with exactly these four terms, each
* by a 2/21 replica (two fingers of the device it copies) at its own operating point:
*   + Itail/2 : two tail fingers under an input-device copy, so its Vsd is the tail's
*               (input CM about 0.28 V; the copy's gate sits on the replica folding
*               node XR, near 0.25 V)
*   + Itop    : two top fingers under a PMOS cascode copy (gate VBPC)
*   - It/2    : two DDA-tail fingers (gate VBT) under a cascode that holds its Vds
*               near the DDA source node (about 0.25 V, between Vref 0.55 and 0.60;
*               the tracking is imperfect over corners, see the core's report)
*   + Itrim/2 : 63 x 0.08 uA x 2/21 = 6 DAC half-unit devices (gate VBD)
* Every replica is made of whole fingers of the device it copies (the lv NMOS narrow-width
* effect in weak inversion makes W-scaled copies 2x off at 1 um).
* Supply current at tt (scratch bench): IREF 10 + VBP leg 15.2 + VBPC leg 2.75
* + VBNC leg 2.2 + VBS leg 2.1 + sink replica 13.2 + booster copy 5.2 + VBD 0.67
* = 51 uA: OVER the 35 uA budget. The VBP leg and the VBN replica are sized for
* speed: a CM start-up from 0 V or VDD kicks VBP (top sources leave triode), VBN
* (sinks leave triode) and VBT (DDA tails); with ideal bias lines the core settles
* to 1 mV in 28 ns, with this block 95..153 ns over tt/ss_cold/ff_hot (at half the
* VBP leg and VBN replica currents, 127..161 ns at tt).
.subckt misfold_bias VDD VSS IREF VBP VBPC VBNC VBN VBT VBS VBD
* --- reference: IREF into an NMOS diode of the DDA-tail unit, 4 x 2.67u/2u ---
* 10 uA at the DDA tails' current density (tails: 42 x 2.54u/2u, 100 uA)
XMREF IREF IREF VSS VSS sg13_lv_nmos w=10.67u l=2u ng=4 as=2.828p ad=2.027p ps=18.12u pd=12.19u
* VBT is IREF's gate voltage through 1 kOhm of rhigh (pin separation; with the tails'
* 1.5 pF of gate the RC is 1.5 ns, so VBT recovers at the diode's 1/gm)
XRBT IREF VBT VSS rhigh w=1u l=0.74u b=0
* --- VBP: top-source replica, wide-swing PMOS cascode diode, 15.2 uA ---
* NMOS sink (1.52 of the reference) under a cascode (gate VBNC); 15.2 uA gives VBP a
* 1/gm of about 6 kOhm on about 2 pF of top, tail and load gates (tau about 12 ns)
XMN1 N1 IREF VSS VSS sg13_lv_nmos w=16.26u l=2u ng=6 as=3.902p ad=3.089p ps=24.56u pd=18.54u
XMN1C VBP VBNC N1 VSS sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* four 3.43u/1u fingers of the top sources (21 fingers, 80 uA); its Vsd is the top's,
* set by a cascode copy at the OTA cascode's current density (gate VBPC)
XMP1 TR1 VBP VDD VDD sg13_lv_pmos w=13.72u l=1u ng=4 as=3.636p ad=2.607p ps=22.7u pd=15.24u
XMP1C VBP VBPC TR1 VDD sg13_lv_pmos w=40.64u l=0.5u ng=8 as=9.246p ad=7.722p ps=54.44u pd=43.68u
* --- VBPC: long PMOS diode, 2.7 uA; Vsg about Vsd_top + Vsg_cascode = 0.2 + 0.48 V ---
* (top Vsd 0.22 V at tt; at ss_hot, 1.08 V, Vref 0.60 it leaves the PMOS cascode 0.2 V)
XMN2 VBPC IREF VSS VSS sg13_lv_nmos w=2.67u l=2u ng=1 as=0.9078p ad=0.9078p ps=6.02u pd=6.02u
XMP2 VBPC VBPC VDD VDD sg13_lv_pmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* --- VBNC: long NMOS diode, 2 uA, about 0.58 V (cascodes of this block only) ---
XMP3 VBNC VBP VDD VDD sg13_lv_pmos w=1.8u l=1u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMN3 VBNC VBNC VSS VSS sg13_lv_nmos w=1u l=11u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- VBS: splitter gate, 2 uA into two stacked NMOS diodes ---
* upper: splitter copy (12u/2u at 50 uA -> 0.5u/2u at 2 uA), so VBS - V(S1) is the
* splitter's Vgs; lower: long diode sets V(S1), i.e. node S of the CMFB, near 0.52 V
XMP4 VBS VBP VDD VDD sg13_lv_pmos w=1.8u l=1u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMN4A VBS VBS S1 VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4B S1 S1 VSS VSS sg13_lv_nmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* --- VBD: trim DAC gate bias, fixed by the DAC: 8 x (w=1u l=10u) PMOS diode, 0.64 uA ---
* NMOS sink about 0.64 uA (its absolute value is not in the balance: the DAC and its
* replica below both hang on VBD)
XMN5 VBD IREF VSS VSS sg13_lv_nmos w=1u l=3.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD5 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD7 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD8 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- VBN: 2/21 replica of the folding sink, fed with the whole balance ---
* + Itail/2: two tail fingers (2.145u/1u) over an input-pair copy (2 x 120u/21, gate XR)
XMRHT PR VBP VDD VDD sg13_lv_pmos w=4.29u l=1u ng=2 as=1.459p ad=0.8151p ps=9.94u pd=5.05u
XMRIN VBN XR PR VDD sg13_lv_pmos w=11.42u l=0.6u ng=2 as=3.883p ad=2.17p ps=24.2u pd=12.18u
* + Itop: two top fingers (3.43u/1u) under a PMOS cascode copy at the OTA cascode's
* current density (7.6 uA at 0.4 uA/um)
XMRTP TR2 VBP VDD VDD sg13_lv_pmos w=6.86u l=1u ng=2 as=2.332p ad=1.303p ps=15.08u pd=7.62u
XMRCP VBN VBPC TR2 VDD sg13_lv_pmos w=20.32u l=0.5u ng=4 as=5.385p ad=3.861p ps=32.6u pd=21.84u
* + Itrim/2: 6 DAC half-unit devices (63 x 0.08 uA x 2/21 = 0.48 uA)
XMRT1 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT2 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT3 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT4 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT5 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT6 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* - It/2: two DDA-tail fingers (2.54u/2u, gate VBT) under a cascode (gate VBNC) sized
* so that its Vds (node DR) sits near the DDA source node for Vref 0.575 V
* (0.25 V at tt; the DDA source moves 40 mV between Vref 0.55 and 0.60: with the
* tails' VA of about 2 V that is 1 uA, 2.7 mV of CM, split about the centre)
XMRDT DR VBT VSS VSS sg13_lv_nmos w=5.08u l=2u ng=2 as=1.727p ad=0.9652p ps=11.52u pd=5.84u
XMRDC VBN VBNC DR VSS sg13_lv_nmos w=5.5u l=1u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u
* sink copy (two 2u/2u fingers) under a cascode copy at the OTA cascode's current
* density (8.1 uA at 1 uA/um), regulated by a booster copy as in the OTA:
* wide-swing diode with XR = V(XP)
XMRCN VBN GR XR VSS sg13_lv_nmos w=8.1u l=1u ng=2 as=2.754p ad=1.539p ps=17.56u pd=8.86u
XMRSN XR VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* booster copy: identical to the OTA booster and its load (a narrower copy sits
* 10 mV higher: narrow-width effect), so XR = V(XP)
XMRB GR XR VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMRL GR VBP VDD VDD sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
* wire loads of the internal nets
Cw_N1 N1 VSS 2f ; estimated wire load
Cw_TR1 TR1 VSS 2f ; estimated wire load
Cw_S1 S1 VSS 2f ; estimated wire load
Cw_PR PR VSS 2f ; estimated wire load
Cw_TR2 TR2 VSS 2f ; estimated wire load
Cw_DR DR VSS 2f ; estimated wire load
Cw_XR XR VSS 2f ; estimated wire load
Cw_GR GR VSS 2f ; estimated wire load
.ends misfold_bias
