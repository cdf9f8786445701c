* misfold_cmp: StrongARM comparator
.subckt misfold_cmp VDD VSS INP INN CLK EN Q

* EN inverter
XMI1P ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* evaluate gate, EV = NOR(CLK, ENB)
* The series PMOS are 2 um wide for about 8 fF of tail and precharge gates. ENB's PMOS
* is placed at VDD so that CLK moves no internal node while EN is low.
XMN1PA NORM ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMN1PB EV CLK NORM VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMN1NA EV CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1NB EV ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail switch, short L so the input pair sets the current
XM0 TAIL EV VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* input pair
* 8 um2 each gives about 2 mV of offset sigma for the pair. The long L also keeps
* kickback and gate load small against the 1 pF outputs of the amplifier.
XM1 DP INP TAIL VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2 DN INN TAIL VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cross-coupled latch, L 0.5 um for matching
XM3 LN LP DP VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 LP LN DN VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 LN LP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 LP LN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge switches
XM7 LN EV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 LP EV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 DP EV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 DN EV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decision inverters
* LN and LP each drive one equal inverter, so their loads do not depend on the
* latch state. The trip point is skewed low because the losing node dips to
* about VDD/2 on small inputs, which must not set SN and SP together.
XMDNP SN LN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDNN SN LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDPP SP LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDPN SP LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR SR latch, set by SN
* ENB holds the latch reset while EN is low, so the idle comparator has a single
* DC state (Q = 0) and operating-point runs converge.
XMS1PA SX1 SN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1PB QLB QL SX1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1NA QLB SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS1NB QLB QL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2PC SX3 ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2PA SX2 SP SX3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2PB QL QLB SX2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2NA QL SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2NB QL QLB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS2NC QL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer
XMB1P QB QL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1N QB QL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2P Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMB2N Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* estimated wire loads
Cw_ENB ENB VSS 1f
Cw_NORM NORM VSS 1f
Cw_EV EV VSS 5f
Cw_TAIL TAIL VSS 2f
Cw_DP DP VSS 2f
Cw_DN DN VSS 2f
Cw_LN LN VSS 2f
Cw_LP LP VSS 2f
Cw_SN SN VSS 1f
Cw_SP SP VSS 1f
Cw_SX1 SX1 VSS 1f
Cw_SX2 SX2 VSS 1f
Cw_SX3 SX3 VSS 1f
Cw_QL QL VSS 2f
Cw_QLB QLB VSS 2f
Cw_QB QB VSS 1f

.ends misfold_cmp
