misfold mainos: calibration against an offset at the source
.include $ROOT/benches/main_body.inc
.end
