* misfold_amp: whole analog IP
.subckt misfold_amp VDD VSS INP INN OUTP OUTN VREF IREF CLK CMPEN SGN M0 M1 M2 M3 M4 M5 G1 G0 CMP
* This file includes none of its blocks, so a deck must include them itself.

* bias generator
Xbias VDD VSS IREF VBP VBPC VBNC VBN VBX VBT VBS VBD misfold_bias

* core, OP = OUTN
Xcore VDD VSS VP VN OUTN OUTP XP XN VREF VBP VBPC VBN VBX VBT VBS misfold_core

* trim DAC into the folding nodes
Xdac VDD VSS XP XN SGN M0 M1 M2 M3 M4 M5 VBD misfold_trimdac

* comparator
Xcmp VDD VSS OUTP OUTN CLK CMPEN CMP misfold_cmp

* feedback network and its gain step
Xnet VDD VSS INP INN VP VN OUTN OUTP G1 G0 misfold_fbnet

* estimated wire loads between blocks
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_vp VP VSS 5f
Cw_vn VN VSS 5f
Cw_xp XP VSS 5f
Cw_xn XN VSS 5f
Cw_vbd VBD VSS 10f
.ends misfold_amp
