* settle: full-scale sample at gain 8 against the same sample with p2 ten times longer
.include source.sp
.param gain=8
.param fs={1.0/gain}
.param period={thigh + tlow}

VRANGE RANGE 0 {rangev}
VG32 G32 0 {g32v}

* STIMULUS
* -FS, +FS, -FS, +FS. The output starts every p2 from its reset, so each sample is a full step.
VSIG SIG 0 pwl(0 {-fs}
+ {period - tlow/2} {-fs} {period - tlow/2 + 10n} {fs}
+ {2*period - tlow/2} {fs} {2*period - tlow/2 + 10n} {-fs}
+ {3*period - tlow/2} {-fs} {3*period - tlow/2 + 10n} {fs})

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm) v(outp) v(outn)
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames

* NORMAL P2
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n 16.2u
wrdata settle_normal.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)

* P2 STRETCHED TEN TIMES
alterparam tlow = 20u
reset
tran 100n 88.2u
wrdata settle_long.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)
rusage all
.endc
.end
