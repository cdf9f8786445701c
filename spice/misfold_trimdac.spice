* misfold_trimdac: trim DAC, typed out by spice/gen_trimdac.py
.subckt misfold_trimdac VDD VSS XP XN SGN M0 M1 M2 M3 M4 M5 VBD
* Every half-unit source is its own instance (no m=), so that each draws its own
* mismatch. An off cell sends half a to XP and half b to XN, so the two folding nodes
* always share 63 units and the code does not move the common mode.

* SGN inverter
XMN_sgn sgnb SGN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sgn sgnb SGN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_sgnb sgnb VSS 2f

* cell 0, weight 1
* half a sources
XMS0a_1 d0a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d0a d0a VSS 2f
* half b sources
XMS0b_1 d0b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d0b d0b VSS 2f
* steering switches
XMSW0aP XP pa0 d0a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW0aN XN na0 d0a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW0bP XP nb0 d0b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW0bN XN pb0 d0b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering logic
XMNA_a0 na0 M0 s_a0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_a0 s_a0 sgnb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_a0 na0 M0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_a0 na0 sgnb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_a0 pa0 na0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_a0 pa0 na0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA_b0 nb0 M0 s_b0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_b0 s_b0 SGN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_b0 nb0 M0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_b0 nb0 SGN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_b0 pb0 nb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_b0 pb0 nb0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_na0 na0 VSS 1f
Cw_pa0 pa0 VSS 1f
Cw_nb0 nb0 VSS 1f
Cw_pb0 pb0 VSS 1f

* cell 1, weight 2
* half a sources
XMS1a_1 d1a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1a_2 d1a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d1a d1a VSS 2f
* half b sources
XMS1b_1 d1b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1b_2 d1b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d1b d1b VSS 2f
* steering switches
XMSW1aP XP pa1 d1a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW1aN XN na1 d1a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW1bP XP nb1 d1b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW1bN XN pb1 d1b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering logic
XMNA_a1 na1 M1 s_a1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_a1 s_a1 sgnb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_a1 na1 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_a1 na1 sgnb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_a1 pa1 na1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_a1 pa1 na1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA_b1 nb1 M1 s_b1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_b1 s_b1 SGN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_b1 nb1 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_b1 nb1 SGN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_b1 pb1 nb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_b1 pb1 nb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_na1 na1 VSS 1f
Cw_pa1 pa1 VSS 1f
Cw_nb1 nb1 VSS 1f
Cw_pb1 pb1 VSS 1f

* cell 2, weight 4
* half a sources
XMS2a_1 d2a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2a_2 d2a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2a_3 d2a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2a_4 d2a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d2a d2a VSS 3f
* half b sources
XMS2b_1 d2b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2b_2 d2b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2b_3 d2b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2b_4 d2b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d2b d2b VSS 3f
* steering switches
XMSW2aP XP pa2 d2a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW2aN XN na2 d2a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW2bP XP nb2 d2b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW2bN XN pb2 d2b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering logic
XMNA_a2 na2 M2 s_a2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_a2 s_a2 sgnb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_a2 na2 M2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_a2 na2 sgnb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_a2 pa2 na2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_a2 pa2 na2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA_b2 nb2 M2 s_b2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_b2 s_b2 SGN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_b2 nb2 M2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_b2 nb2 SGN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_b2 pb2 nb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_b2 pb2 nb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_na2 na2 VSS 1f
Cw_pa2 pa2 VSS 1f
Cw_nb2 nb2 VSS 1f
Cw_pb2 pb2 VSS 1f

* cell 3, weight 8
* half a sources
XMS3a_1 d3a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a_2 d3a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a_3 d3a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a_4 d3a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a_5 d3a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a_6 d3a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a_7 d3a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a_8 d3a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d3a d3a VSS 4f
* half b sources
XMS3b_1 d3b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3b_2 d3b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3b_3 d3b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3b_4 d3b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3b_5 d3b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3b_6 d3b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3b_7 d3b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3b_8 d3b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d3b d3b VSS 4f
* steering switches
XMSW3aP XP pa3 d3a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW3aN XN na3 d3a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW3bP XP nb3 d3b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW3bN XN pb3 d3b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering logic
XMNA_a3 na3 M3 s_a3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_a3 s_a3 sgnb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_a3 na3 M3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_a3 na3 sgnb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_a3 pa3 na3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_a3 pa3 na3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA_b3 nb3 M3 s_b3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_b3 s_b3 SGN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_b3 nb3 M3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_b3 nb3 SGN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_b3 pb3 nb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_b3 pb3 nb3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_na3 na3 VSS 1f
Cw_pa3 pa3 VSS 1f
Cw_nb3 nb3 VSS 1f
Cw_pb3 pb3 VSS 1f

* cell 4, weight 16
* half a sources
XMS4a_1 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_2 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_3 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_4 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_5 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_6 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_7 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_8 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_9 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_10 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_11 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_12 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_13 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_14 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_15 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4a_16 d4a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d4a d4a VSS 6f
* half b sources
XMS4b_1 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_2 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_3 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_4 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_5 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_6 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_7 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_8 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_9 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_10 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_11 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_12 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_13 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_14 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_15 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4b_16 d4b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d4b d4b VSS 6f
* steering switches
XMSW4aP XP pa4 d4a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW4aN XN na4 d4a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW4bP XP nb4 d4b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW4bN XN pb4 d4b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering logic
XMNA_a4 na4 M4 s_a4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_a4 s_a4 sgnb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_a4 na4 M4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_a4 na4 sgnb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_a4 pa4 na4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_a4 pa4 na4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA_b4 nb4 M4 s_b4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_b4 s_b4 SGN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_b4 nb4 M4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_b4 nb4 SGN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_b4 pb4 nb4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_b4 pb4 nb4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_na4 na4 VSS 1f
Cw_pa4 pa4 VSS 1f
Cw_nb4 nb4 VSS 1f
Cw_pb4 pb4 VSS 1f

* cell 5, weight 32
* half a sources
XMS5a_1 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_2 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_3 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_4 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_5 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_6 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_7 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_8 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_9 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_10 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_11 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_12 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_13 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_14 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_15 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_16 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_17 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_18 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_19 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_20 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_21 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_22 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_23 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_24 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_25 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_26 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_27 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_28 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_29 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_30 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_31 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5a_32 d5a VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d5a d5a VSS 10f
* half b sources
XMS5b_1 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_2 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_3 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_4 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_5 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_6 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_7 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_8 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_9 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_10 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_11 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_12 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_13 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_14 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_15 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_16 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_17 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_18 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_19 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_20 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_21 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_22 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_23 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_24 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_25 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_26 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_27 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_28 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_29 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_30 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_31 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5b_32 d5b VBD VDD VDD sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_d5b d5b VSS 10f
* steering switches
XMSW5aP XP pa5 d5a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW5aN XN na5 d5a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW5bP XP nb5 d5b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSW5bN XN pb5 d5b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering logic
XMNA_a5 na5 M5 s_a5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_a5 s_a5 sgnb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_a5 na5 M5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_a5 na5 sgnb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_a5 pa5 na5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_a5 pa5 na5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNA_b5 nb5 M5 s_b5 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.98u pd=1.88u
XMNB_b5 s_b5 SGN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPA_b5 nb5 M5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMPB_b5 nb5 SGN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.98u
XMN_b5 pb5 nb5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_b5 pb5 nb5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Cw_na5 na5 VSS 1f
Cw_pa5 pa5 VSS 1f
Cw_nb5 nb5 VSS 1f
Cw_pb5 pb5 VSS 1f

.ends misfold_trimdac
