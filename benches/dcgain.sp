* dcgain: gain error and residual offset from 0, +FS and -FS samples
.include source.sp
.param gain=8
.param fs={1.0/gain}
.param period=4u

VRANGE RANGE 0 {rangev}

* STIMULUS
* 0, +FS and -FS from the settled start. Steps fall in the middle of p2.
VSIG SIG 0 pwl(0 0
+ {period - period/4} 0 {period - period/4 + 10n} {fs}
+ {2*period - period/4} {fs} {2*period - period/4 + 10n} {-fs})

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm) v(outp) v(outn)
* CMC settles about 9 mV above vbcm
tran 1n 2n
let cmc_start = v(xdut.vbcm)[0] + 0.009
alterparam cmc0 = $&cmc_start
reset
tran 20n 12.2u
set wr_singlescale
set wr_vecnames
wrdata dcgain.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)
rusage all
.endc
.end
