* model_step: a zero sample and a full-scale p2 step at gain 8, for the model's offset and tau
.include source.sp
.param gain=8
.param fs={1.0/gain}
.param period=4u

VRANGE RANGE 0 {rangev}

* STIMULUS
* 0, then +FS from the middle of the first p2
VSIG SIG 0 pwl(0 0 {period - period/4} 0 {period - period/4 + 10n} {fs})

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p2) v(p2e) v(xdut.vcm) v(outp) v(outn)
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n 8.2u
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames
wrdata model_step.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p2) v(p2e) v(xdut.vcm)
.endc
.end
