* settle: full-scale sample at gain 8 against the same sample with p2 ten times longer
.include source.sp
.param gain=8
.param fs={1.0/gain}
.param period={thigh + tlow}

VRANGE RANGE 0 {rangev}

* STIMULUS
* -FS, +FS, -FS, +FS. The output starts every p2 from its reset, so each sample is a full step.
VSIG SIG 0 pwl(0 {-fs}
+ {period - tlow/2} {-fs} {period - tlow/2 + 10n} {fs}
+ {2*period - tlow/2} {fs} {2*period - tlow/2 + 10n} {-fs}
+ {3*period - tlow/2} {-fs} {3*period - tlow/2 + 10n} {fs})

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm) v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* CMC settles about 9 mV above vbcm
tran 1n 2n
let cmc_start = v(xdut.vbcm)[0] + 0.009
alterparam cmc0 = $&cmc_start

* NORMAL P2
reset
tran 20n 16.2u
wrdata settle_normal.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)

* P2 STRETCHED TEN TIMES
alterparam tlow = 20u
reset
tran 20n 88.2u
wrdata settle_long.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)
rusage all
.endc
.end
