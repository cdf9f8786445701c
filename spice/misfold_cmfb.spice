* misfold_cmfb: differential-difference CMFB
* after a paper on a fast, low-settling-error continuous-time CMFB (no diode in the path)
.subckt misfold_cmfb VDD VSS OP ON VREF TP TN VBT VBS VBP VBPC VBN

* pair A, OP against VREF
* 50 uA each at rest, gm/Id about 18; small, so they load each output by only 60 fF
XMSA S OP SA VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMRA R VREF SA VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* tail 100 uA, 42 x 2.54u/2u; 2 um trades VA against the VBT line's recovery
XMTA SA VBT VSS VSS sg13_lv_nmos w=106.68u l=2u ng=42 as=21.03p ad=20.27p ps=128.3u pd=122.6u

* pair B, ON against VREF
XMSB S ON SB VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMRB R VREF SB VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMTB SB VBT VSS VSS sg13_lv_nmos w=106.68u l=2u ng=42 as=21.03p ad=20.27p ps=128.3u pd=122.6u

* splitter of the summed sense current into TP and TN
* The sense drains join at S first, so the differential part cancels before the split.
* 50 uA each in strong inversion (gm/Id about 8), so its mismatch moves only 0.25 uA.
XMSPP TP VBS S VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMSPN TN VBS S VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* reference drains held at the sense drains' voltage
* twice the splitter unit, 100 uA at the splitter's density
XMRC VDD VBS R VSS sg13_lv_nmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* branch replica into VBN
* One folded branch at 2/21 scale: a top-source copy feeds a splitter copy, which takes
* (tail/2) x 2/21 for a DDA-device copy gated by VREF; the rest, the branch current x 2/21,
* leaves through a cascode copy into VBN. Node RS copies the DDA source node at the real
* Vref, because the DDA tails' VA is only about 2 V.
XMRTP RT VBP VDD VDD sg13_lv_pmos w=6.86u l=1u ng=2 as=2.332p ad=1.303p ps=15.08u pd=7.62u
* cascode copy, 2.9 uA
XMRCP VBN VBPC RT VDD sg13_lv_pmos w=7.4u l=0.5u ng=2 as=2.516p ad=1.406p ps=16.16u pd=8.16u
* splitter copy, 4.8 uA
XMRSP RT VBS RD VSS sg13_lv_nmos w=1.14u l=2u ng=1 as=0.3876p ad=0.3876p ps=2.96u pd=2.96u
* DDA-device copy, 4.8 uA
XMRDD RD VREF RS VSS sg13_lv_nmos w=3.9u l=0.5u ng=1 as=1.326p ad=1.326p ps=8.48u pd=8.48u
XMRDT RS VBT VSS VSS sg13_lv_nmos w=5.08u l=2u ng=2 as=1.727p ad=0.9652p ps=11.52u pd=5.84u

* row-end dummies on the matched groups' end strips
XDUMQ1 R VSS VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XDUMQ2 R VSS VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XDUMQ3 R VSS VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XDUMQ4 R VSS VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
XDUMSP1 VDD VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDUMSP2 VDD VSS VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XDUMT1 SA VSS VSS VSS sg13_lv_nmos w=2.54u l=2u ng=1 as=0.8636p ad=0.8636p ps=5.76u pd=5.76u
XDUMT2 SA VSS VSS VSS sg13_lv_nmos w=2.54u l=2u ng=1 as=0.8636p ad=0.8636p ps=5.76u pd=5.76u
XDUMT3 SB VSS VSS VSS sg13_lv_nmos w=2.54u l=2u ng=1 as=0.8636p ad=0.8636p ps=5.76u pd=5.76u
XDUMT4 SB VSS VSS VSS sg13_lv_nmos w=2.54u l=2u ng=1 as=0.8636p ad=0.8636p ps=5.76u pd=5.76u
.ends misfold_cmfb
