raw files in both formats
* an RC low-pass on a sine with an offset, small enough to compare point by point
V1 a 0 dc 0.5 ac 1 sin(0.5 0.2 1meg)
R1 a b 1k
C1 b 0 100p
.control
set num_threads=1

* run three analyses
op
tran 20n 2u
ac dec 10 1k 100meg

* write them binary, three plots in one file
setplot op1
write binary.raw v(a) v(b) i(v1)
set appendwrite
setplot tran1
write binary.raw v(a) v(b) i(v1)
setplot ac1
write binary.raw v(b) i(v1)

* write them again in ASCII
unset appendwrite
set filetype=ascii
setplot op1
write ascii.raw v(a) v(b) i(v1)
set appendwrite
setplot tran1
write ascii.raw v(a) v(b) i(v1)
setplot ac1
write ascii.raw v(b) i(v1)
.endc
.end
