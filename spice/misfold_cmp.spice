* misfold_cmp: StrongARM comparator of the misfold offset calibration
* IHP SG13G2, lv MOS.  Hand-written.
*
* Pins: VDD VSS INP INN CLK EN Q
*   INP = OUTP, INN = OUTN of the amplifier (0.55..0.60 V, 1 pF each).
*   Q = 1 when INP > INN (sign table, DR-7).
*   Evaluates while CLK is low and EN (= CMPEN) is high: EV = NOR(CLK, not EN),
*   made inside the block.  Otherwise EV = 0: the StrongARM is precharged
*   (no static current) and the NOR SR latch holds the last decision, so a
*   decision made in a low phase is held through the next rising edge, where
*   the logic samples Q.  While EN is low the latch is held reset (Q = 0):
*   the output is defined from power-up and after DONE, and the idle latch
*   has one DC state (a holding latch has two stable states and a metastable
*   one, and the trim bench's operating points failed without the reset:
*   design failures, comparator and logic, item 20).
*
* Signal path: INP high -> M1 draws more -> DP, then LN, fall first ->
*   LN = 0, LP = 1 -> SN = 1 sets the NOR SR latch -> QL = 1 -> Q = 1.
*
* Junction geometry (kit convention, as/ad totals): diffusion 0.34 um at an
* outer end, 0.38 um between two gates; wf = finger width.
*   ng=1: as=ad=0.34*wf, ps=pd=2*(wf+0.34)
*   ng=2: as=0.68*wf (two outer sources), ad=0.38*wf (shared drain),
*         ps=4*wf+1.36, pd=2*(wf+0.38)

.subckt misfold_cmp VDD VSS INP INN CLK EN Q

* ---- clock gating: EV = CLK low AND EN high --------------------------------
* ENB = not EN; minimum inverter, EN is a slow level (it drives the NOR below
* and the latch's reset, about 4 fF of gates).
XMI1P ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1N ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* EV = NOR(CLK, ENB).  Series PMOS 2 um: EV drives the tail (2 um) and four
* 0.5 um precharge gates, about 8 fF with wiring (estimate).  ENB's PMOS at
* the VDD end, so CLK toggling with EN low moves no internal node.
XMN1PA NORM ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMN1PB EV CLK NORM VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMN1NA EV CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1NB EV ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- StrongARM --------------------------------------------------------------
* Tail switch: short L, 2 um, so the long input pair, not the tail, sets the
* evaluation current (supply peak 56 uA, 166 fC per decision at tt, 1.2 V).
XM0 TAIL EV VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* Input pair: 4 um x 2 um = 8 um2 each: sigma(dVT) = 3.9/sqrt(8) * sqrt(2)
* = 1.95 mV for the pair (budget 2.5 mV); long L keeps Cgd (kickback) and the
* gate capacitance (about 2/3 of 8 um2 x Cox, some 50 fF: estimate) small
* against the 1 pF loads.
XM1 DP INP TAIL VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2 DN INN TAIL VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Latch NMOS: L = 0.5 um (0.5 um2: 5.5 mV sigma each, divided by the input
* pair's integration gain).  Monte Carlo, 12 seeds, tt: whole-comparator
* offset sigma 2.0 mV at its input, 0.2 mV resolution (target 2.5 mV).
XM3 LN LP DP VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 LP LN DN VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Latch PMOS: L = 0.5 um (0.5 um2: 3.1 mV sigma each, acts last, at large swing).
XM5 LN LP VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 LP LN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Precharge switches, on while EV = 0: outputs and the pair's drains to VDD,
* so no decision leaks into the next (no memory); small, 0.5 um.
XM7 LN EV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 LP EV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 DP EV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 DN EV VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- decision inverters + NOR SR latch --------------------------------------
* LN and LP each drive one equal minimum inverter: the StrongARM's two output
* loads are identical whatever the latch holds (a NAND latch hung straight on
* LN/LP loads them by its state: in the first cut it decided wrong on
* +-1 mV inputs).  SN = not LN, SP = not LP: both 0 in precharge.
* Trip point skewed low (NMOS 1 um, PMOS 0.3 um): on a 0.1 mV input the
* losing node dips to about VDD/2 before it recovers; a mid-supply trip let
* both SN and SP rise and Q glitched low while resolving a repeated 1.
XMDNP SN LN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDNN SN LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDPP SP LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDPN SP LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* NOR SR latch, set = SN (INP won), reset = SP or ENB (comparator disabled):
*   QLB = NOR(SN, QL), QL = NOR(SP, QLB, ENB).  SN = SP = 0 (precharge) and
*   EN high: hold.  EN low: QL = 0, QLB = 1, Q = 0.
* Series PMOS 1 um, parallel NMOS 0.3 um: minimum gates, the latch only holds.
* ENB's PMOS at the VDD end of QL's stack: EN is a slow level, and a third
* series 1 um PMOS slows QL's rise by about a third of a gate delay (tens of
* ps against a 50 ns low phase).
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

* ---- output buffer: two inverters, Q = QL --------------------------------
* First stage minimum (light load on QL), second drives the pin and the
* wiring to the logic (about 20 fF, estimate).
XMB1P QB QL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB1N QB QL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2P Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMB2N Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* ---- wiring ---------------------------------------------------------------
Cw_ENB ENB VSS 1f   $ estimated wire load
Cw_NORM NORM VSS 1f $ estimated wire load
Cw_EV EV VSS 5f     $ estimated wire load
Cw_TAIL TAIL VSS 2f $ estimated wire load
Cw_DP DP VSS 2f     $ estimated wire load
Cw_DN DN VSS 2f     $ estimated wire load
Cw_LN LN VSS 2f     $ estimated wire load
Cw_LP LP VSS 2f     $ estimated wire load
Cw_SN SN VSS 1f     $ estimated wire load
Cw_SP SP VSS 1f     $ estimated wire load
Cw_SX1 SX1 VSS 1f   $ estimated wire load
Cw_SX2 SX2 VSS 1f   $ estimated wire load
Cw_SX3 SX3 VSS 1f   $ estimated wire load
Cw_QL QL VSS 2f     $ estimated wire load
Cw_QLB QLB VSS 2f   $ estimated wire load
Cw_QB QB VSS 1f     $ estimated wire load

.ends misfold_cmp
