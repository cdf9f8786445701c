* misfold_bias -- bias generator of the misfold core, IHP SG13G2 lv MOS, hand-written.
* A bench reference current of 10 uA flows INTO pin IREF (from a source tied to VDD)
* into an NMOS diode, and every bias is mirrored from it; there is no self-biased loop.
* Wide-swing cascode biases: VBPC sets the top sources' Vsd near 0.23 V; VBNC
* cascodes this block's own NMOS mirrors (the OTA's NMOS cascodes are regulated by
* boosters, see misfold_ota.spice).
* CM balance (architecture decision 3, DR-4), per output of the OTA:
*   Itop = Ibranch + It/2    and    Isink = Itail/2 + Ibranch + Itrim/2
* VBN comes from a 2/21 replica of the folding sink and its regulated cascode. It is fed
* with Itail/2 x 2/21 by the half-tail replica in misfold_ota (input-device copies gated
* by VP and VN, so the tail copy sees the tail's own Vsd), with Ibranch x 2/21 by the
* branch replica in misfold_core (top copy, splitter copy, DDA-device copy gated by VREF
* over two DDA-tail fingers, PMOS cascode copy), and with Itrim/2 x 2/21 by six DAC
* half-unit devices here. (These replicas sat here before, with the DDA-tail copy held
* at a fixed Vds and the input copy gated by XR: 2.7 mV of CM between Vref 0.55 and
* 0.60 and up to 4.6 mV over corners. Now within 0.35 mV at every corner and Vref.)
* Every replica is made of whole fingers of the device it copies (the lv NMOS narrow-width
* effect in weak inversion makes W-scaled copies 2x off at 1 um).
* Supply current at tt (scratch bench): IREF 10 + VBP leg 7.6 + VBPC leg 10
* + VBNC leg 2.2 + VBS leg 2.1 + sink replica 8.6 + booster copy 5.2 + VBD 0.67 (before XMN5 was shortened)
* = 46 uA (35 uA budget; the OTA's half-tail replica and the core's branch replica, 12.7 uA,
* are counted in those blocks). Bias lines and CM start-up: from a rail the folded branch
* devices leave saturation and kick VBP, VBPC and VBN; the VBPC leg was raised from 2.7
* to 10 uA (1/gm four times lower) and the sinks' gate area cut by four: cm_settle at tt
* 103..137 -> 34..45 ns (ideal lines: 27..30 ns).
.subckt misfold_bias VDD VSS IREF VBP VBPC VBNC VBN VBT VBS VBD
* --- reference: IREF into an NMOS diode of the DDA-tail unit, 4 x 2.67u/2u ---
* 10 uA at the DDA tails' current density (tails: 42 x 2.54u/2u, 100 uA)
XMREF IREF IREF VSS VSS sg13_lv_nmos w=10.67u l=2u ng=4 as=2.828p ad=2.027p ps=18.12u pd=12.19u
* VBT is IREF's gate voltage through 1 kOhm of rhigh (pin separation; with the tails'
* 1.5 pF of gate the RC is 1.5 ns, so VBT recovers at the diode's 1/gm)
XRBT IREF VBT VSS rhigh w=1u l=0.74u b=0
* --- VBP: top-source replica, wide-swing PMOS cascode diode, 7.6 uA ---
* NMOS sink (0.76 of the reference) under a cascode (gate VBNC); 7.6 uA gives VBP a
* 1/gm of about 12 kOhm on about 2 pF of top, tail and load gates (tau about 24 ns).
* Halved from 15.2 uA for the supply (449 uA at tt with it, limit 450): VBP's speed
* matters less for cm_settle than VBPC's and VBN's (doubling this leg gained little)
XMN1 N1 IREF VSS VSS sg13_lv_nmos w=8.13u l=2u ng=3 as=1.951p ad=1.951p ps=12.28u pd=12.28u
XMN1C VBP VBNC N1 VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* two 3.43u/1u fingers of the top sources (21 fingers, 80 uA); its Vsd is the top's,
* set by a cascode copy at the OTA cascode's current density (gate VBPC)
XMP1 TR1 VBP VDD VDD sg13_lv_pmos w=6.86u l=1u ng=2 as=2.332p ad=1.303p ps=15.08u pd=7.62u
XMP1C VBP VBPC TR1 VDD sg13_lv_pmos w=20.32u l=0.5u ng=4 as=5.385p ad=3.861p ps=32.6u pd=21.84u
* --- VBPC: long PMOS diode, 10 uA; Vsg about Vsd_top + Vsg_cascode = 0.2 + 0.48 V ---
* 4 fingers each (was 1, 2.7 uA): the OTA cascodes' gates kicked VBPC by 230 mV at a CM
* start-up from VDD and it took 100 ns to come back; 1/gm is now about 4x lower
* (top Vsd 0.22 V at tt; at ss_hot, 1.08 V, Vref 0.60 it leaves the PMOS cascode 0.2 V)
XMN2 VBPC IREF VSS VSS sg13_lv_nmos w=10.68u l=2u ng=4 as=2.83p ad=2.029p ps=18.14u pd=12.2u
XMP2 VBPC VBPC VDD VDD sg13_lv_pmos w=9.6u l=4u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u
* --- VBNC: long NMOS diode, 2.5 uA, about 0.58 V (cascodes of this block only) ---
* fed from VBPC, not VBP: VBP's own leg needs VBNC on its cascode (XMN1C), so a VBNC fed
* from VBP closes a loop with a zero-current state, which a VDD ramp at ss_cold found
* (every bias but VBT and VBD dead, 21 uA of supply). XMP3 is one finger of the VBPC
* diode (2.4u/4u at 2.5 uA, equal Vsd within 0.1 V), so the loop is gone.
XMP3 VBNC VBPC VDD VDD sg13_lv_pmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMN3 VBNC VBNC VSS VSS sg13_lv_nmos w=1u l=11u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- VBS: splitter gate, 2 uA into two stacked NMOS diodes ---
* upper: splitter copy (12u/2u at 50 uA -> 0.5u/2u at 2 uA), so VBS - V(S1) is the
* splitter's Vgs; lower: long diode sets V(S1), i.e. node S of the CMFB, near 0.52 V
XMP4 VBS VBP VDD VDD sg13_lv_pmos w=1.8u l=1u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMN4A VBS VBS S1 VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4B S1 S1 VSS VSS sg13_lv_nmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* --- VBD: trim DAC gate bias, fixed by the DAC: 8 x (w=1u l=10u) PMOS diode ---
* XMN5 shortened from 3.5 to 2.6 um (about +15 % of DAC unit): the input pair's gm is
* highest at ss_cold, where the old unit left the trim range at 11.3 mV against the
* 12 mV limit; now 12.9 mV there, and the largest step (ff_hot) 0.31 mV, inside 0.4 mV
* (signoff sim ... trim at ss_cold, ff_cold, ff_hot).
* NMOS sink: its absolute value is not in the balance (the DAC and its replica below
* both hang on VBD)
XMN5 VBD IREF VSS VSS sg13_lv_nmos w=1u l=2.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD1 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD5 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD6 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD7 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD8 VBD VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- VBN: 2/21 replica of the folding sink; its inputs are listed in the header ---
* + Itrim/2: 6 DAC half-unit devices (63 half-units x 2/21, on VBD as the DAC is)
XMRT1 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT2 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT3 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT4 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT5 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT6 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sink copy (two 1u/1u fingers of the OTA sink) under a cascode copy at the OTA cascode's current
* density (8.1 uA at 1 uA/um), regulated by a booster copy as in the OTA:
* wide-swing diode with XR = V(XP)
XMRCN VBN GR XR VSS sg13_lv_nmos w=8.1u l=1u ng=2 as=2.754p ad=1.539p ps=17.56u pd=8.86u
XMRSN XR VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* booster copy: identical to the OTA booster and its load (a narrower copy sits
* 10 mV higher: narrow-width effect), so XR = V(XP)
XMRB GR XR VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMRL GR VBP VDD VDD sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
* wire loads of the internal nets
Cw_N1 N1 VSS 2f ; estimated wire load
Cw_TR1 TR1 VSS 2f ; estimated wire load
Cw_S1 S1 VSS 2f ; estimated wire load
Cw_XR XR VSS 2f ; estimated wire load
Cw_GR GR VSS 2f ; estimated wire load
.ends misfold_bias
