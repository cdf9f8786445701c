* misfold_amp: the whole analog IP (hand-written). Core (OTA + CMFB), bias generator,
* trim DAC, comparator and feedback network. The calibration logic (which takes EN)
* hangs on the digital pins CLK, CMPEN, SGN, M0..M5 and CMP.
* Pin polarity: OUTP - OUTN = +4 (INP - INN); OUTP is the OTA's ON, OUTN its OP.
* The children are listed by the sign-off configuration; a deck includes this file and
* misfold_core.spice itself.
.subckt misfold_amp VDD VSS INP INN OUTP OUTN VREF IREF CLK CMPEN SGN M0 M1 M2 M3 M4 M5 CMP
* bias generator: every bias from the 10 uA reference at IREF
Xbias VDD VSS IREF VBP VBPC VBNC VBN VBT VBS VBD misfold_bias
* core: OP = OUTN, ON = OUTP (sign table)
Xcore VDD VSS VP VN OUTN OUTP XP XN VREF VBP VBPC VBNC VBN VBT VBS misfold_core
* trim DAC into the folding nodes: SGN = 1 raises OP (= OUTN), so OUTP - OUTN falls
Xdac VDD VSS XP XN SGN M0 M1 M2 M3 M4 M5 VBD misfold_trimdac
* comparator: CMP = 1 when OUTP > OUTN; evaluates while CLK is low and CMPEN high
Xcmp VDD VSS OUTP OUTN CLK CMPEN CMP misfold_cmp
* network: INP -> Rin -> VN, OP -> Rf -> VN; INN -> Rin -> VP, ON -> Rf -> VP
Xnet INP INN VP VN OUTN OUTP misfold_fbnet
* estimated wire loads of the top-level nets (routing between blocks, about 100 um each)
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_vp VP VSS 5f
Cw_vn VN VSS 5f
Cw_xp XP VSS 5f
Cw_xn XN VSS 5f
Cw_vbd VBD VSS 10f
.ends misfold_amp
