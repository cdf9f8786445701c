misfold noiseout: integrated output noise of the IP as used, gain 4
.include $ROOT/spice/misfold_core.spice
.include $ROOT/spice/misfold_amp.spice
.include $ROOT/benches/ip_as_used.inc

* KLU gives wrong .noise results here, so Sparse 1.3 is named rather than left as the default.
.option method=gear reltol=1e-4 sparse
.csparam vdd_run = {vdd}
.control
set num_threads=1

* keep densities in V^2/Hz, so that shares add
set sqrnoise

* silence the bench's own resistors
* Source, Vref buffer, supply, reference and logic-pin resistors belong to the bench and are
* noiseless (noisy=0), so the figure is the IP's own. Every device of the IP stays noisy.
foreach part rinp rinn rvref rsup rref rclk rcmpen rg1 rg0 rsgn rm0 rm1 rm2 rm3 rm4 rm5
  alter $part noisy = 0
end

* refer to the differential source
alter @vdiff[acmag] = 1

* sweep with each device's share
noise v(outp,outn) vdiff dec 50 1 1g 1

* collect the network's rhigh units
* ngspice names each device's share onoise_<device>. The list follows the resistor names of
* misfold_fbnet: a name that is gone fails the write, and a unit added under a new name must
* be added here.
setplot noise1
set network = ( onoise_n.xamp.xnet.xrin_n.nr1 onoise_n.xamp.xnet.xrin_p.nr1 )
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  set network = ( $network onoise_n.xamp.xnet.xrf_n{$unit}.nr1 onoise_n.xamp.xnet.xrf_p{$unit}.nr1 )
end

* write the density and its running integral for the datasheet
let integral = sqrt(integ(onoise_spectrum))
settype voltage integral
write noiseout.raw frequency onoise_spectrum integral $network

* add ngspice's own total
set appendwrite
setplot noise2
setscale onoise_total
write noiseout.raw onoise_total

* repeat at gains 2, 8 and 16 for the datasheet
* Each noise run adds two plots, so the spectra are noise3, noise5 and noise7.
alter vg0 dc = 0
noise v(outp,outn) vdiff dec 50 1 1g
setplot noise3
write noiseout_g2.raw frequency onoise_spectrum
alter vg1 dc = $&vdd_run
noise v(outp,outn) vdiff dec 50 1 1g
setplot noise5
write noiseout_g8.raw frequency onoise_spectrum
alter vg0 dc = $&vdd_run
noise v(outp,outn) vdiff dec 50 1 1g
setplot noise7
write noiseout_g16.raw frequency onoise_spectrum
.endc
.end
