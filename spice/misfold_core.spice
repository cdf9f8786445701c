* misfold_core: OTA and CMFB, the drawn core
.subckt misfold_core VDD VSS VP VN OP ON XP XN VREF VBP VBPC VBN VBX VBT VBS
XOTA VDD VSS VP VN OP ON XP XN TP TN VBP VBPC VBN VBX misfold_ota
XCMFB VDD VSS OP ON VREF TP TN VBT VBS VBP VBPC VBN misfold_cmfb
.ends misfold_core
