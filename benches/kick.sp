misfold kick: recovery from a SAR converter's full-scale kick
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc

* hold capacitors, 1 pF cap_cmim a side
XCHp holdp 0 cap_cmim w=25.8u l=25.8u
XCHn holdn 0 cap_cmim w=25.8u l=25.8u

* precharge to the opposite full scale
* Each run sets vdiff so that each output sits near Vref + full, and full (+-150 mV) so that
* each hold capacitor starts at Vref - full. The switches open at 20 ns and the sources then
* play no part.
Vfull full 0 0.15
Bprep prep_s 0 V = {vref} - v(full)
Rprep prep_s prep 100
Bpren pren_s 0 V = {vref} + v(full)
Rpren pren_s pren 100
Xprep prep holdp pre preb vdd 0 kick_switch
Xpren pren holdn pre preb vdd 0 kick_switch

* sampling switches to the outputs
Xconp outp holdp con conb vdd 0 kick_switch
Xconn outn holdn con conb vdd 0 kick_switch

* gate drives, 100 ps edges through 100 Ohm
* The precharge opens at 20 ns; the sampling switches close at 50 ns.
Vpre pre_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rpre pre_s pre 100
Vpreb preb_s 0 pwl(0 0 20n 0 20.1n {vdd})
Rpreb preb_s preb 100
Vcon con_s 0 pwl(0 0 50n 0 50.1n {vdd})
Rcon con_s con 100
Vconb conb_s 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Rconb conb_s conb 100

* transmission gate, as a SAR converter's sampling switch
* At most 0.85 kOhm over the swing at tt and 0.4 kOhm at ff, so 1 pF tracks in a few ns. At
* ss_cold both devices are near threshold at mid-swing and it reaches 16 kOhm at 0.55 V, as
* a gate without boosting does at 1.08 V.
.subckt kick_switch a b gn gp vdd vss
XMN a gn b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP a gp b vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends kick_switch

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb) v(pre) v(preb)
.csparam vdd_run = {vdd}
.control
set num_threads=1

* kick from the positive full scale, gain 4
* Each run goes on 2 us past the edge. The post takes the final level from its last 250 ns
* and checks it against the level before the kick, so that no slower tail is left.
alter vdiff dc = 0.075
tran 10p 2.05u 0 1n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb) v(pre) v(preb)

* kick from the negative full scale
set appendwrite
alter vdiff dc = -0.075
alter vfull dc = -0.15
tran 10p 2.05u 0 1n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb) v(pre) v(preb)

* kick from the positive full scale at gains 2, 8 and 16, for the datasheet
alter vfull dc = 0.15
alter vg0 dc = 0
alter vdiff dc = 0.15
tran 10p 2.05u 0 1n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb) v(pre) v(preb)
alter vg1 dc = $&vdd_run
alter vdiff dc = 0.0375
tran 10p 2.05u 0 1n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb) v(pre) v(preb)
alter vg0 dc = $&vdd_run
alter vdiff dc = 0.01875
tran 10p 2.05u 0 1n
write kick.raw v(outp) v(outn) v(holdp) v(holdn) v(con) v(conb) v(pre) v(preb)
.endc
.end
