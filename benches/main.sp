misfold main: the whole IP powers up, calibrates and passes a differential step
.param vos = 10u
* The step at 5.6 us has a slow part, the input network's doublet (0.9 us at tt, longer at
* ss_cold). The gain is read at 10 us, 4.4 us after the step; at ss_cold the step is not yet
* within 0.1 % of its settled value at that read, and the settling times printed are taken
* against it.
.param tstop = 10.1u
.include $ROOT/benches/main_body.inc
.end
