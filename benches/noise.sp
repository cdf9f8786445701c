misfold noise: OTA input-referred noise at 100 kHz, OTA configuration
* Row noise (stretch, noise.vn_nv). From .noise: the bench's source, servo and Vref resistors
* are noiseless (noisy=0), and there is no feedback network, so the figure is the OTA's own
* (core, bias generator, trim DAC and comparator load), referred to its differential input.
.param ac_dm = 1
.include $ROOT/spice/misfold_core.spice
.include $ROOT/benches/ota_config.inc
.option method=gear reltol=1e-4
.control
set num_threads=1
* one frequency point, 100 kHz (.meas does not read noise plots)
noise v(op,on) Vd lin 1 100k 100k
setplot noise1
let f0 = frequency
let vn_nv = inoise_spectrum*1e9
let on_nv = onoise_spectrum*1e9
echo "noise_freq_hz = $&f0"
echo "out_noise_nv = $&on_nv"
echo "vn_nv = $&vn_nv"
.endc
.end
