* loopbreak test block: a sense pair and its load
.subckt sense VDD VSS INP INN OUT VREF
XMSA S INP SA VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=1.8p ad=1.14p ps=13.2u pd=6.38u
XMRA R VREF SA VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=1.8p ad=1.14p ps=13.2u pd=6.38u
XMSB S INN SB VSS sg13_lv_nmos w=9u l=0.5u ng=3 as=2.34p ad=1.71p ps=17.4u pd=9.57u
XMTA SA VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTB SB VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLD S S VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOUT OUT S VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sense
