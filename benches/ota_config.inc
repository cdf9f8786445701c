* OTA configuration
* The deck sets vdd, vref and ac_dm (the AC magnitude of vd).
.include $ROOT/benches/ota_drive.inc

* reference current
Iref vdd iref 10u
Rref vdd iref 100meg

* bias, core and the trim DAC at code 0
Xbias vdd 0 iref vbp vbpc vbnc vbn vbx vbt vbs vbd misfold_bias
Xcore vdd 0 vp vn op on xp xn vref vbp vbpc vbn vbx vbt vbs misfold_core
Xdac vdd 0 xp xn code0 code0 code0 code0 code0 code0 code0 vbd misfold_trimdac
