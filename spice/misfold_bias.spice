* misfold_bias: bias generator
.subckt misfold_bias VDD VSS IREF VBP VBPC VBNC VBN VBX VBT VBS VBD

* reference diode at the DDA tails' current density
XMREF IREF IREF VSS VSS sg13_lv_nmos w=10.67u l=2u ng=4 as=2.828p ad=2.027p ps=18.12u pd=12.19u
* VBT through 1 kOhm (1.5 ns RC with the tail gates)
XRBT IREF VBT VSS rhigh w=1u l=0.74u b=0

* VBP leg, 7.6 uA
* The leg is kept small for the supply current, because the speed of VBP matters less
* for common-mode settling than that of VBPC and VBN.
XMN1 N1 IREF VSS VSS sg13_lv_nmos w=8.13u l=2u ng=3 as=1.951p ad=1.951p ps=12.28u pd=12.28u
XMN1C VBP VBNC N1 VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* top-source replica under a cascode copy
XMP1 TR1 VBP VDD VDD sg13_lv_pmos w=6.86u l=1u ng=2 as=2.332p ad=1.303p ps=15.08u pd=7.62u
XMP1C VBP VBPC TR1 VDD sg13_lv_pmos w=20.32u l=0.5u ng=4 as=5.385p ad=3.861p ps=32.6u pd=21.84u

* VBPC diode, 10 uA
* The current is high so that VBPC recovers quickly when the OTA cascode gates kick it
* at a common-mode start-up from a rail.
XMN2 VBPC IREF VSS VSS sg13_lv_nmos w=10.68u l=2u ng=4 as=2.83p ad=2.029p ps=18.14u pd=12.2u
XMP2 VBPC VBPC VDD VDD sg13_lv_pmos w=9.6u l=4u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u

* VBNC diode, 2.5 uA
* XMP3 takes its gate from VBPC, not from VBP. The VBP leg needs VBNC on its cascode,
* so a VBNC fed from VBP would form a loop with a zero-current state that a slow VDD
* ramp can find.
XMP3 VBNC VBPC VDD VDD sg13_lv_pmos w=2.4u l=4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMN3 VBNC VBNC VSS VSS sg13_lv_nmos w=1u l=11u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VBS, splitter copy on a diode
* The lower diode holds S1 near node S of the CMFB (0.52 V).
XMP4 VBS VBP VDD VDD sg13_lv_pmos w=1.8u l=1u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMN4A VBS VBS S1 VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4B S1 S1 VSS VSS sg13_lv_nmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* VBD diode, 32 DAC half-units
* The leg is four times wider than DC needs, so that VBD (9.2 pF of DAC gates) settles
* within 1 % in 2 us after power-up.
XMN5 VBD IREF VSS VSS sg13_lv_nmos w=4u l=2.6u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD1 VBD VBD VDD VDD sg13_lv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD2 VBD VBD VDD VDD sg13_lv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD3 VBD VBD VDD VDD sg13_lv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD4 VBD VBD VDD VDD sg13_lv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD5 VBD VBD VDD VDD sg13_lv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD6 VBD VBD VDD VDD sg13_lv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD7 VBD VBD VDD VDD sg13_lv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMD8 VBD VBD VDD VDD sg13_lv_pmos w=4u l=10u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* VBN, 2/21 replica of the folding sink
* The replica takes 2/21 of every current the sink takes: Itail/2 from the OTA's
* half-tail replica, Ibranch from the core's branch replica and Itrim/2 from the six DAC
* half-units below. Each copy is made of whole fingers of the device it copies, because
* the lv NMOS narrow-width effect puts W-scaled copies 2x off in weak inversion.
* trim current copy
XMRT1 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT2 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT3 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT4 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT5 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRT6 VBN VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sink copy under a regulated cascode
XMRCN VBN GR XR VSS sg13_lv_nmos w=8.1u l=1u ng=2 as=2.754p ad=1.539p ps=17.56u pd=8.86u
XMRSN XR VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* booster copy, one side of the OTA's, against its own VBX copy
XMRBT BSR VBP VDD VDD sg13_lv_pmos w=3.43u l=1u ng=1 as=1.166p ad=1.166p ps=7.54u pd=7.54u
XMRBI GR XR BSR VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMRBR BDR VBXR BSR VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMRBD BDR BDR VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBM GR BDR VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBA GR XR VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VBX, the folding nodes' level
* A follower of VBN made of eight sink fingers at about 1/100 of the sinks' current density
* sits below VBN by a weak-inversion Vgs, so VBX tracks the sinks' Vdsat with 30 to 50 mV
* to spare at every corner. The bias block's own booster copy has a second follower, so the
* kick of the OTA's boosters on VBX does not reach VBN.
XMXF VDD VBN VBX VSS sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMXS VBX IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXFR VDD VBN VBXR VSS sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMXSR VBXR IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

Cw_N1 N1 VSS 2f ; estimated wire load
Cw_TR1 TR1 VSS 2f ; estimated wire load
Cw_S1 S1 VSS 2f ; estimated wire load
Cw_XR XR VSS 2f ; estimated wire load
Cw_GR GR VSS 2f ; estimated wire load
Cw_BSR BSR VSS 1f ; estimated wire load
Cw_BDR BDR VSS 1f ; estimated wire load
Cw_VBX VBX VSS 10f ; estimated wire load
Cw_VBXR VBXR VSS 2f ; estimated wire load
.ends misfold_bias
