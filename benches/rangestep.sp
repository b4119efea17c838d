* rangestep: RANGE toggled at five points of the cycle, every sample against its latched range
.include source.sp
.param gain=8
.param period=4u
.param level=0.05

* RANGE
* 8 to 2 early in p1, 2 to 8 late in p1, 8 to 2 early in p2, 2 to 8 mid p2, and 8 to 2
* 40 ns before p1 rises.
VRANGE RANGE 0 pwl(0 0
+ {1.10*period} 0 {1.10*period + 2n} {vdd}
+ {3.49*period} {vdd} {3.49*period + 2n} 0
+ {5.55*period} 0 {5.55*period + 2n} {vdd}
+ {7.75*period} {vdd} {7.75*period + 2n} 0
+ {9.99*period} 0 {9.99*period + 2n} {vdd})

* 0.4 FS at gain 8, 0.1 FS at gain 2
VSIG SIG 0 {level}

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(outp) v(outn)
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n 48.2u
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames
wrdata rangestep.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range)
rusage all
.endc
.end
