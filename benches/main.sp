misfold main: the whole IP powers up, calibrates and passes a differential step
.param vos = 10u
.include $ROOT/benches/main_body.inc
.end
