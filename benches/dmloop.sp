misfold dmloop: differential loop phase margin
.param gain = 4
.include $ROOT/benches/dmloop_body.inc
.end
