misfold dmsteps: differential loop phase margin at each gain step
.include $ROOT/benches/dmloop_body.inc
.end
