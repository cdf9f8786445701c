misfold noise: OTA input-referred noise
.param ac_dm = 1
.include $ROOT/spice/misfold_core.spice
.include $ROOT/benches/ota_config.inc
.option method=gear reltol=1e-4
.control
set num_threads=1

* run one point at 100 kHz
* The bench resistors are noiseless (noisy=0), so the figure is the OTA's own. A single
* point is read from the noise plot directly, because .meas does not read noise plots.
noise v(op,on) Vd lin 1 100k 100k

* print the densities
setplot noise1
let f0 = frequency
let vn_nv = inoise_spectrum*1e9
let on_nv = onoise_spectrum*1e9
echo "noise_freq_hz = $&f0"
echo "out_noise_nv = $&on_nv"
echo "vn_nv = $&vn_nv"
.endc
.end
