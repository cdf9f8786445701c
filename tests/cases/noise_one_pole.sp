output noise of two RC low-passes with a known integral
* Each side is 100 kOhm (network part) and 50 kOhm (other part) into 1 pF, so its output
* density is 4kT 150k / (1 + (f/fp)^2) with fp = 1/(2 pi 150k 1p) = 1.061 MHz, and its
* integral from f1 to f2 is 4kT 150k fp (atan(f2/fp) - atan(f1/fp)). The two sides add.
* The runs written as gains 2, 8 and 16 have 2 pF, 0.5 pF and 0.25 pF instead, so their power
* is 1/2, 2 and 4 times as large.
Vdiff vdiff 0 0
Ep inp 0 vdiff 0 0.5
En inn 0 vdiff 0 -0.5
Rnetp inp midp 100k
Rothp midp outp 50k
Cp outp 0 1p
Rnetn inn midn 100k
Rothn midn outn 50k
Cn outn 0 1p
.option sparse
.control
set num_threads=1
set sqrnoise
alter @vdiff[acmag] = 1
noise v(outp,outn) vdiff dec 50 1 1g 1
setplot noise1
set network = ( onoise_rnetp onoise_rnetn )
let integral = sqrt(integ(onoise_spectrum))
settype voltage integral
write noiseout.raw frequency onoise_spectrum integral $network
set appendwrite
setplot noise2
setscale onoise_total
write noiseout.raw onoise_total
alter cp = 2p
alter cn = 2p
noise v(outp,outn) vdiff dec 50 1 1g
setplot noise3
write noiseout_g2.raw frequency onoise_spectrum
alter cp = 0.5p
alter cn = 0.5p
noise v(outp,outn) vdiff dec 50 1 1g
setplot noise5
write noiseout_g8.raw frequency onoise_spectrum
alter cp = 0.25p
alter cn = 0.25p
noise v(outp,outn) vdiff dec 50 1 1g
setplot noise7
write noiseout_g16.raw frequency onoise_spectrum
.endc
.end
