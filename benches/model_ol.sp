misfold model: the model in the OTA configuration
* model_params.inc, written by the model bench, holds the .model line of its corner.
.param ac_dm = 1
.include model_params.inc
.include $ROOT/benches/ota_drive.inc

* model at code 0
Nota vdd 0 vp vn op on vref code0 code0 code0 code0 code0 code0 code0 misfold_ota

.option method=gear reltol=1e-4
.control
set num_threads=1
ac dec 40 1 10g
write model_ol.raw v(op) v(on)
.endc
.end
