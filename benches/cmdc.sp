misfold cmdc: static output common-mode error and gain at the swing, IP as used
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vref) v(inp) v(inn) v(inp_s) v(inn_s)
.control
set num_threads=1

* sweep the input to both ends of the swing
dc vdiff -0.075 0.075 0.075
write cmdc.raw v(outp) v(outn) v(vref) v(inp) v(inn) v(inp_s) v(inn_s)

* step 2 mV around each end for the incremental gain
set appendwrite
dc vdiff -0.076 -0.074 0.002
write cmdc.raw v(outp) v(outn) v(inp) v(inn)
dc vdiff 0.074 0.076 0.002
write cmdc.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
