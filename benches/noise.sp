misfold noise: OTA input-referred noise
.param ac_dm = 1
.include $ROOT/spice/misfold_core.spice
.include $ROOT/benches/ota_config.inc
.option method=gear reltol=1e-4
.control
set num_threads=1

* run one point at 100 kHz
* The bench resistors are noiseless (noisy=0), so the figure is the OTA's own.
noise v(op,on) Vd lin 1 100k 100k

* keep the densities
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
