misfold mainos: calibration against an offset at the source
* no step: the run ends before it
.param tstop = 5.55u
.include $ROOT/benches/main_body.inc
.end
