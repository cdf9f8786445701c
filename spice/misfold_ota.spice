* misfold_ota: PMOS-input folded-cascode OTA
.subckt misfold_ota VDD VSS VP VN OP ON XP XN TP TN VBP VBPC VBN VBX

* input stage
* tail 100 uA, 42 x 2.145u/1u; short L keeps the VBP line light for CM recovery
XMTAIL PS VBP VDD VDD sg13_lv_pmos w=90.09u l=1u ng=42 as=17.76p ad=17.12p ps=110.9u pd=106.1u
* pair 50 uA each, gm/Id about 18; 72 um2 gives sigma(dVT) 0.37 mV
XMINP XN VP PS VDD sg13_lv_pmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XMINN XP VN PS VDD sg13_lv_pmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* top sources and PMOS cascodes
* top 80 uA each (30 branch + 50 taken by the CMFB splitter), 21 x 3.43u/1u
XMTOPP TP VBP VDD VDD sg13_lv_pmos w=72.03u l=1u ng=21 as=14.2p ad=14.2p ps=83.74u pd=83.74u
XMTOPN TN VBP VDD VDD sg13_lv_pmos w=72.03u l=1u ng=21 as=14.2p ad=14.2p ps=83.74u pd=83.74u
* cascode 30 uA; wide for 0.2 V of Vsd at ss_hot, Vref 0.60
XMCPP OP VBPC TP VDD sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMCPN ON VBPC TN VDD sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* regulated NMOS cascodes
* 30 uA, gm/Id about 17; their Cgs on XP sets the folding pole near 300 MHz
XMCNP OP GP XP VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMCNN ON GN XN VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* boosters
* A PMOS pair per side holds XP (XN) at VBX, which tracks the sinks' Vdsat: XP is 0.18 V
* at ss_cold and 0.22 to 0.24 V hot. A one-device booster held XP at its own Vgs, 0.36 V
* at ss_cold, where the low output's cascode then had no Vds left at full swing.
* tail 3.8 uA, one top-source finger; the bias block's copy must have the same, or the
* sink replica sits off XP and the static CM error at ff_hot passes 1 mV
XMBTP BSP VBP VDD VDD sg13_lv_pmos w=3.43u l=1u ng=1 as=1.166p ad=1.166p ps=7.54u pd=7.54u
XMBTN BSN VBP VDD VDD sg13_lv_pmos w=3.43u l=1u ng=1 as=1.166p ad=1.166p ps=7.54u pd=7.54u
* inputs 4u/1u in weak inversion, so GP at XP + Vgs leaves them saturated
* At 8u/2u their 110 fF of gate on XP cost the booster loop 5 to 15 deg of margin. The same
* W/L keeps their Vgs and gm.
XMBIP GP XP BSP VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMBRP BDP VBX BSP VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMBIN GN XN BSN VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMBRN BDN VBX BSN VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* mirror loads
* 1u/2u at 1.9 uA puts the mirror pole on BDP near 120 MHz. At 2u/4u it sat at 35 MHz,
* where the booster loop crosses.
XMBDP BDP BDP VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBMP GP BDP VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBDN BDN BDN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBMN GN BDN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The pair's pull-down on GP is limited to its tail, too slow when the outputs recover from
* 0 V and XP runs high. This device, nearly off at XP near VBX (at ff_hot it holds XP at
* 0.22 V, 3 mV above the sinks' Vdsat), pulls GP down at once then.
XMBAP GP XP VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBAN GN XN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* compensation, 42 to 45 fF of gate on GP (GN)
* The two boosters couple through the outputs, the CMFB and the network, and their common
* mode has the least margin. The load brings the booster loops' crossover down to 24 to
* 38 MHz, below the poles of XP and BDP. GP sits 0.47 to 0.59 V above VSS, so the channel
* stays inverted.
XMCGP VSS GP VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCGN VSS GN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* folding sinks
* 85 uA = tail/2 + branch + trim/2, 21 x 1u/1u; 1 um keeps VBN light for CM recovery
XMSNP XP VBN VSS VSS sg13_lv_nmos w=21u l=1u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u
XMSNN XN VBN VSS VSS sg13_lv_nmos w=21u l=1u ng=21 as=4.14p ad=4.14p ps=30.28u pd=30.28u

* half-tail replica into VBN
* Two tail fingers under input-device copies gated by VP and VN see the tail's own Vsd at
* the real input common mode: 5.1 uA = (tail/2) x 2/21.
XMRHT PR VBP VDD VDD sg13_lv_pmos w=4.29u l=1u ng=2 as=1.459p ad=0.8151p ps=9.94u pd=5.05u
XMRIP VBN VP PR VDD sg13_lv_pmos w=5.71u l=0.6u ng=1 as=1.941p ad=1.941p ps=12.1u pd=12.1u
XMRIN VBN VN PR VDD sg13_lv_pmos w=5.71u l=0.6u ng=1 as=1.941p ad=1.941p ps=12.1u pd=12.1u

* row-end dummies on the matched groups' end strips
XDUMIN1 XN VDD VDD VDD sg13_lv_pmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XDUMIN2 XN VDD VDD VDD sg13_lv_pmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XDUMIN3 XP VDD VDD VDD sg13_lv_pmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XDUMIN4 XP VDD VDD VDD sg13_lv_pmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XDUMTOP1 TP VDD VDD VDD sg13_lv_pmos w=3.43u l=1u ng=1 as=1.166p ad=1.166p ps=7.54u pd=7.54u
XDUMTOP2 TN VDD VDD VDD sg13_lv_pmos w=3.43u l=1u ng=1 as=1.166p ad=1.166p ps=7.54u pd=7.54u
XDUMSN1 XP VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDUMSN2 XN VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends misfold_ota
