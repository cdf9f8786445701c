misfold main: the whole IP powers up, calibrates and passes a differential step
.param vos = 10u
* The step's slow part, the input network's doublet near 0.9 us, needs 4.5 us to fall below
* 0.1 %, so the gain is read at 10 us.
.param tstop = 10.1u
.include $ROOT/benches/main_body.inc
.end
