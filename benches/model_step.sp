* model_step: the model bench's record of settled zeros and levels across the three ranges
.include source.sp
.param gain=8
.param period=4u

* STIMULUS
* scripts/model_bench.py adds VSIG, VRANGE, VG32 and the cycle count from its own list of levels.
.csparam stop={cycles*period + 0.2u}

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(xdut.p2) v(p2e) v(xdut.vcm) v(outp) v(outn) v(clk) v(range) v(g32)
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n $&stop
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames
wrdata model_step.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(xdut.p2) v(p2e) v(xdut.vcm) v(clk) v(range) v(g32)
rusage all
.endc
.end
