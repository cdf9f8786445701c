* sense, as a flat extraction with one device per finger
.subckt other A B
X0 A B A B sg13_lv_nmos w=1u l=1u
.ends other
.subckt sense VDD VSS INP INN OUT VREF
X0 xs_s INP xs_sa VSS sg13_lv_nmos ad=0.57p pd=3.19u as=0.9p ps=6.6u w=3u l=0.5u
X1 xs_sa INP xs_s VSS sg13_lv_nmos ad=0.57p pd=3.19u as=0.9p ps=6.6u w=3u l=0.5u
X2 xs_r VREF xs_sa VSS sg13_lv_nmos ad=0.57p pd=3.19u as=0.9p ps=6.6u w=3u l=0.5u
X3 xs_sa VREF xs_r VSS sg13_lv_nmos ad=0.57p pd=3.19u as=0.9p ps=6.6u w=3u l=0.5u
X4 xs_s INN xs_sb VSS sg13_lv_nmos ad=0.57p pd=3.19u as=0.9p ps=6.6u w=3u l=0.5u
X5 xs_sb INN xs_s VSS sg13_lv_nmos ad=0.57p pd=3.19u as=0.9p ps=6.6u w=3u l=0.5u
X6 xs_s INN xs_sb VSS sg13_lv_nmos ad=0.57p pd=3.19u
+ as=0.9p ps=6.6u w=3u l=0.5u
X7 xs_sa VREF VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X8 xs_sb VREF VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X9 xs_s xs_s VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u
X10 OUT xs_s VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u
X11 xs_s INP xs_sa VDD sg13_lv_pmos ad=0.2p pd=1.2u as=0.2p ps=1.2u w=0.5u l=0.5u
Cw0 INP xs_s 1.2e-15
Cw1 INP VSS 3.4e-15
Cw2 INN xs_s 1.1e-15
Cw3 xs_s VSS 5.6e-15
Cw4 xs_sa xs_sb 0.3e-15
.ends sense
