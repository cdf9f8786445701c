* misfold_core -- the misfold OTA and its CMFB, the unit that is drawn (layout/core.py)
* IHP SG13G2, hand-written. Needs misfold_ota.spice and misfold_cmfb.spice.
* The CMFB takes its correction current from TP/TN (drains of the OTA's top sources).
* VBNC is kept in the port list of the plan; the OTA's NMOS cascodes are now regulated
* by boosters and no core device uses it (see misfold_ota.spice).
.subckt misfold_core VDD VSS VP VN OP ON XP XN VREF VBP VBPC VBNC VBN VBT VBS
XOTA VDD VSS VP VN OP ON XP XN TP TN VBP VBPC VBNC VBN misfold_ota
XCMFB VDD VSS OP ON VREF TP TN VBT VBS misfold_cmfb
* wire loads of the nets shared by the OTA and the CMFB, and of the folding nodes
Cw_OP OP VSS 8f ; estimated wire load
Cw_ON ON VSS 8f ; estimated wire load
Cw_TP TP VSS 5f ; estimated wire load
Cw_TN TN VSS 5f ; estimated wire load
Cw_XP XP VSS 5f ; estimated wire load
Cw_XN XN VSS 5f ; estimated wire load
.ends misfold_core
