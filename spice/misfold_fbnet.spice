* misfold_fbnet: gain-of-4 feedback network
.subckt misfold_fbnet INP INN VP VN OP ON

* side N
* Rin and Rf are built from one 150 kOhm rhigh unit, so the 4:1 ratio holds over
* process and temperature. The 1 um width cuts the unit mismatch to 0.46 % (1.17 % at
* the minimum width), which the gain window needs. The port list has no VSS, so the
* bulk is tied to node 0 (the substrate).
XRIN_N  INP VN  0 rhigh w=1u l=101.36u b=0
XRF_N1  OP  fn1 0 rhigh w=1u l=101.36u b=0
XRF_N2  fn1 fn2 0 rhigh w=1u l=101.36u b=0
XRF_N3  fn2 fn3 0 rhigh w=1u l=101.36u b=0
XRF_N4  fn3 VN  0 rhigh w=1u l=101.36u b=0
* Cf (64 fF) is larger than Cin/4 because it also cancels the substrate capacitance along
* Rf; it was set by the step's settling to 0.1 % and the DM loop's margin at ff_hot. The
* bottom plate is on the output.
XCF_N   VN  OP  cap_cmim w=6.5u l=6.5u
Cw_fn1 fn1 0 2f
Cw_fn2 fn2 0 2f
Cw_fn3 fn3 0 2f

* side P
XRIN_P  INN VP  0 rhigh w=1u l=101.36u b=0
XRF_P1  ON  fp1 0 rhigh w=1u l=101.36u b=0
XRF_P2  fp1 fp2 0 rhigh w=1u l=101.36u b=0
XRF_P3  fp2 fp3 0 rhigh w=1u l=101.36u b=0
XRF_P4  fp3 VP  0 rhigh w=1u l=101.36u b=0
XCF_P   VP  ON  cap_cmim w=6.5u l=6.5u
Cw_fp1 fp1 0 2f
Cw_fp2 fp2 0 2f
Cw_fp3 fp3 0 2f

.ends misfold_fbnet
