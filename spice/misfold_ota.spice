* misfold_ota -- PMOS-input folded-cascode OTA of the misfold SAR-ADC driver
* IHP SG13G2 lv MOS, hand-written. Budget at tt 1.2 V 27 C:
*   tail 100 uA, input devices 50 uA each, branch 30 uA per side,
*   top sources 80 uA each (30 branch + 50 taken by the CMFB splitter at TP/TN),
*   folding sinks Isink = Itail/2 + Ibranch + Itrim/2 = 50 + 30 + 5.04 uA,
*   cascode boosters 5 uA per side.
* Sign (design-review DR-7): OP - ON = A (VP - VN). The VP device drains into XN,
* the VN device into XP; XP lies under OP, XN under ON; TP above OP, TN above ON.
* Departure from the architecture's block table: the NMOS cascodes are regulated
* by a one-transistor booster each (gate on XP, drain on the cascode gate, PMOS load
* from VBP) instead of a plain gate on VBNC. Reason: lv NMOS Early voltage is 1.5 to
* 4 V at the 0.25 V Vds the folding sinks get, so a plain NMOS cascode gives
* R_down about 0.8 MOhm and DC gain 55.7 dB at tt (limit 60 dB), and the long sinks
* that would be needed put ~13 pF on VBN, whose kick at a CM start-up from 0 V
* takes hundreds of ns to recover. The booster holds XP at its own Vgs (near
* 0.25 V) and lets the sinks be short. VBNC stays in the port list (bias pin of the
* plan) but no OTA device uses it now.
* The half-tail replica of the CM balance sits here (it needs VP, VN), draining into
* VBN; the branch replica sits in misfold_core (it needs VREF).
* Ratio units (the kit's lv NMOS has a strong narrow-width effect in weak inversion,
* so every replica in misfold_bias is made of whole fingers of the device it copies):
*   tail 42 fingers x 2.145u/1u (half-tail replica: 2 fingers, k = 10.5)
*   top  21 fingers x 3.43u/1u  (replica: 2 fingers)
*   sink 21 fingers x 1u/1u     (replica: 2 fingers)
.subckt misfold_ota VDD VSS VP VN OP ON XP XN TP TN VBP VBPC VBNC VBN
* --- input stage ---
* tail: 100 uA, 42 x 2.145u/1u; L = 1 um keeps VBP's gate area small (VBP must recover
* fast after a CM start-up); Vsd about 0.43 V at tt, 0.3 V at ss_cold 1.08 V
XMTAIL PS VBP VDD VDD sg13_lv_pmos w=90.09u l=1u ng=42 as=17.76p ad=17.12p ps=110.9u pd=106.1u
* input pair: 50 uA each, gm/Id about 18 (gm_in about 0.9 mS); 72 um2 each gives
* sigma(dVT) = 0.37 mV (A_VT 2.2 mV.um); L = 0.6 um keeps Cgs near 0.35 pF
XMINP XN VP PS VDD sg13_lv_pmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XMINN XP VN PS VDD sg13_lv_pmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
* --- top sources and PMOS cascodes ---
* top sources: 80 uA each, 21 x 3.43u/1u, gm/Id about 10, Vsd about 0.22 V;
* 72 um2: sigma(dI) about 0.3 uA, 0.35 mV at the input (budget 0.6 mV)
XMTOPP TP VBP VDD VDD sg13_lv_pmos w=72.03u l=1u ng=21 as=14.2p ad=14.2p ps=83.74u pd=83.74u
XMTOPN TN VBP VDD VDD sg13_lv_pmos w=72.03u l=1u ng=21 as=14.2p ad=14.2p ps=83.74u pd=83.74u
* PMOS cascodes: 30 uA branch, wide (gm/Id about 18, Vdsat about 0.12 V) so they stay
* saturated with 0.2 V at ss_hot 1.08 V and Vref 0.60 (at 40u they fell to gm/gds 30
* there and the gain to 59 dB); L = 0.5 um keeps TP's pole well above the UGB
XMCPP OP VBPC TP VDD sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMCPN ON VBPC TN VDD sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* --- regulated NMOS cascodes and folding sinks ---
* NMOS cascodes: 30 uA, gm/Id about 17, L = 1 um: their Cgs on XP/XN sets the
* folding pole (about 300 MHz); gate driven by the booster (node GP/GN)
XMCNP OP GP XP VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMCNN ON GN XN VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* boosters: 5 uA, moderate inversion (gm about 90 uS: booster unity gain near
* 60 MHz on the cascode gate); XP = Vgs of this device, about 0.28 V at tt
* (0.2 V at ff_hot, 0.35 V at ss_cold)
XMBP GP XP VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMBN GN XN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* booster loads: 5 uA from VBP (about 1.3 top fingers), L = 1 um like the unit
XMLP GP VBP VDD VDD sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMLN GN VBP VDD VDD sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
* folding sinks: 85 uA, 21 x 1u/1u, gm/Id about 11, Vdsat about 0.17 V (so they stay
* saturated at ff_hot, where XP falls to 0.2 V). L = 1 um (was 2 um at the same W/L):
* a quarter of the gate area on VBN, whose kick at a CM start-up from a rail set
* cm_settle (tt: 92 -> 34 ns from 0 V); the regulated cascode keeps R_down. Cost:
* 21 um2 each, sigma(dVT) 0.85 mV, about 1.2 mV at the input (budget 1.0; the trim
* DAC removes it) and more flicker noise
XMSNP XP VBN VSS VSS sg13_lv_nmos w=21u l=1u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u
XMSNN XN VBN VSS VSS sg13_lv_nmos w=21u l=1u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u
* --- half-tail replica for the CM balance (DR-4), drains into VBN of misfold_bias ---
* two tail fingers under two input-device copies, one gate on VP and one on VN, at the
* input pair's current density: node PR follows PS at the real input common mode, so
* the replica sees the tail's own Vsd at every corner (a copy gated elsewhere missed
* the input CM by 75 mV at ss_cold: 0.9 uA, 2 mV of CM). 5.1 uA = (Itail/2) x 2/21.
XMRHT PR VBP VDD VDD sg13_lv_pmos w=4.29u l=1u ng=2 as=1.459p ad=0.8151p ps=9.94u pd=5.05u
XMRIP VBN VP PR VDD sg13_lv_pmos w=5.71u l=0.6u ng=1 as=1.941p ad=1.941p ps=12.1u pd=12.1u
XMRIN VBN VN PR VDD sg13_lv_pmos w=5.71u l=0.6u ng=1 as=1.941p ad=1.941p ps=12.1u pd=12.1u
* wire loads of internal nets
Cw_PR PR VSS 2f ; estimated wire load
Cw_PS PS VSS 5f ; estimated wire load
Cw_GP GP VSS 3f ; estimated wire load
Cw_GN GN VSS 3f ; estimated wire load
.ends misfold_ota
