* misfold_cmfb -- continuous-time CMFB of the misfold OTA, IHP SG13G2 lv MOS, hand-written.
* Technique after a paper on a fast, low-settling-error continuous-time CMFB: the
* differential-difference pairs' correction current is injected straight into the
* folded branches, with no diode-connected device and no mirror in the correction path.
* Two NMOS differential-difference pairs (OP vs VREF, ON vs VREF), 100 uA tail each.
* Both SENSE drains join at S; a matched common-gate pair (gate VBS) splits that summed
* current into TP and TN (architecture decisions 1, 2; DR-2): the differential part
* cancels at S before the split. Both REFERENCE drains join at R, held by a third
* matched common-gate device (gate VBS, drain VDD) at the splitter's current density,
* so sense and reference devices see equal Vds (DR-5).
* Sign: CM up -> more sense current taken from TP/TN -> less into OP/ON -> CM down.
* gm_cm per output = (gm/Id) It/4, about 0.45 mS at tt: CM loop about 45 MHz on 1 pF
* (scratch bench, tt), phase margin about 78 deg.
.subckt misfold_cmfb VDD VSS OP ON VREF TP TN VBT VBS VBP VBPC VBN
* --- pair A: OP vs VREF ---
* sense and reference devices: 50 uA each at rest, gm/Id about 18 (weak inversion:
* linear range about +-50 mV, see DR-9), small (15 um2, about 60 fF on each output;
* they set CM only, DR-3)
XMSA S OP SA VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMRA R VREF SA VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* tail: 100 uA, 42 x 2.54u/2u (its bias replica is two fingers), gm/Id about 15,
* Vds 0.22..0.26 V (Vref 0.55..0.60); L = 2 um trades VA (about 2 V) against the
* gate area on VBT, which must recover fast after a CM start-up
XMTA SA VBT VSS VSS sg13_lv_nmos w=106.68u l=2u ng=42 as=21.03p ad=20.27p ps=128.3u pd=122.6u
* --- pair B: ON vs VREF ---
XMSB S ON SB VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMRB R VREF SB VSS sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMTB SB VBT VSS VSS sg13_lv_nmos w=106.68u l=2u ng=42 as=21.03p ad=20.27p ps=128.3u pd=122.6u
* --- common-gate splitter: S -> TP, TN ---
* 50 uA each, strong inversion (gm/Id about 8) so its split ratio error
* (gm/Id) dVT stays small: 24 um2 each, sigma(dVT) 1.1 mV, about 0.25 uA per side
XMSPP TP VBS S VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMSPN TN VBS S VSS sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* --- reference-side common-gate device: holds R at S's voltage ---
* twice the splitter unit (carries 100 uA at the splitter's current density)
XMRC VDD VBS R VSS sg13_lv_nmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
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
* --- row-end dummies that share diffusion with a signal net (layout/core.py) ---
* gate, source and bulk on VSS; drain on the end strip of the DDA quad, splitter and tail rows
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
