* misfold_core -- the misfold OTA and its CMFB, the unit that is drawn (layout/core.py)
* IHP SG13G2, hand-written. Needs misfold_ota.spice and misfold_cmfb.spice.
* The CMFB takes its correction current from TP/TN (drains of the OTA's top sources).
* The core also holds the branch replica of the CM balance (below): it needs VREF, VBT,
* VBS, VBP, VBPC and VBN, which only the core has together (no port added).
* VBNC is kept in the port list of the plan; the OTA's NMOS cascodes are now regulated
* by boosters and no core device uses it (see misfold_ota.spice).
.subckt misfold_core VDD VSS VP VN OP ON XP XN VREF VBP VBPC VBN VBX VBT VBS
XOTA VDD VSS VP VN OP ON XP XN TP TN VBP VBPC VBN VBX misfold_ota
XCMFB VDD VSS OP ON VREF TP TN VBT VBS VBP VBPC VBN misfold_cmfb
.ends misfold_core
