* dcgain: gain error and residual offset from 0, +FS and -FS samples
.include source.sp
.param gain=8
.param fs={1.0/gain}
.param period=4u

VRANGE RANGE 0 {rangev}
VG32 G32 0 {g32v}

* STIMULUS
* 0, +FS and -FS from the settled start. Steps fall in the middle of p2.
VSIG SIG 0 pwl(0 0
+ {period - period/4} 0 {period - period/4 + 10n} {fs}
+ {2*period - period/4} {fs} {2*period - period/4 + 10n} {-fs})

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm) v(outp) v(outn)
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n 12.2u
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames
wrdata dcgain.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)
rusage all
.endc
.end
