* misfold_core -- the misfold OTA and its CMFB, the unit that is drawn (layout/core.py)
* IHP SG13G2, hand-written. Needs misfold_ota.spice and misfold_cmfb.spice.
* The CMFB takes its correction current from TP/TN (drains of the OTA's top sources).
* The core also holds the branch replica of the CM balance (below): it needs VREF, VBT,
* VBS, VBP, VBPC and VBN, which only the core has together (no port added).
* VBNC is kept in the port list of the plan; the OTA's NMOS cascodes are now regulated
* by boosters and no core device uses it (see misfold_ota.spice).
.subckt misfold_core VDD VSS VP VN OP ON XP XN VREF VBP VBPC VBNC VBN VBT VBS
XOTA VDD VSS VP VN OP ON XP XN TP TN VBP VBPC VBNC VBN misfold_ota
XCMFB VDD VSS OP ON VREF TP TN VBT VBS misfold_cmfb
* --- branch replica for the CM balance (DR-4), drains into VBN of misfold_bias ---
* One folded branch at 2/21 scale, as the OTA and CMFB see it at rest: a top-source copy
* (two fingers, gate VBP) feeds a splitter copy (gate VBS) that takes (It/2) x 2/21 for a
* DDA-device copy with its gate on VREF over two DDA-tail fingers (gate VBT); what is left,
* Ibranch x 2/21, leaves through a PMOS cascode copy (gate VBPC) into VBN. Node RS copies
* the DDA source node at the real Vref (the DDA tails' VA is about 2 V: a replica held
* 80 mV off cost 2 uA at ss_hot), node RT copies TP.
XMRTP RT VBP VDD VDD sg13_lv_pmos w=6.86u l=1u ng=2 as=2.332p ad=1.303p ps=15.08u pd=7.62u
* cascode copy: 2.9 uA at the OTA cascode's density (80u at 32 uA)
XMRCP VBN VBPC RT VDD sg13_lv_pmos w=7.4u l=0.5u ng=2 as=2.516p ad=1.406p ps=16.16u pd=8.16u
* splitter copy: 4.8 uA at the splitter's density (12u at 50 uA)
XMRSP RT VBS RD VSS sg13_lv_nmos w=1.14u l=2u ng=1 as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
* DDA-device copy: 4.8 uA at the DDA pair's density (60u at 100 uA)
XMRDD RD VREF RS VSS sg13_lv_nmos w=3.9u l=0.5u ng=1 as=1.326p ad=1.326p ps=8.48u pd=8.48u
XMRDT RS VBT VSS VSS sg13_lv_nmos w=5.08u l=2u ng=2 as=1.727p ad=0.9652p ps=11.52u pd=5.84u
Cw_RT RT VSS 2f ; estimated wire load
Cw_RD RD VSS 2f ; estimated wire load
Cw_RS RS VSS 2f ; estimated wire load
* wire loads of the nets shared by the OTA and the CMFB, and of the folding nodes
Cw_OP OP VSS 8f ; estimated wire load
Cw_ON ON VSS 8f ; estimated wire load
Cw_TP TP VSS 5f ; estimated wire load
Cw_TN TN VSS 5f ; estimated wire load
Cw_XP XP VSS 5f ; estimated wire load
Cw_XN XN VSS 5f ; estimated wire load
.ends misfold_core
