* rangestep: RANGE and G32 toggled at five points of the cycle, every sample against its latched gain
.include source.sp
.param gain=8
.param period=4u
.param level=0.025

* RANGE
* 8 to 2 early in p1, 2 to 8 late in p1, 8 to 2 early in p2, 2 to 8 mid p2, and 8 to 2
* 40 ns before p1 rises; then 2 to 8 early in p1, with G32 low.
VRANGE RANGE 0 pwl(0 0
+ {1.10*period} 0 {1.10*period + 2n} {vdd}
+ {3.49*period} {vdd} {3.49*period + 2n} 0
+ {5.55*period} 0 {5.55*period + 2n} {vdd}
+ {7.75*period} {vdd} {7.75*period + 2n} 0
+ {9.99*period} 0 {9.99*period + 2n} {vdd}
+ {14.20*period} {vdd} {14.20*period + 2n} 0)

* G32
* 2 to 32 early in p1, 32 to 2 late in p1, 8 to 32 early in p2, 32 to 8 mid p2, and 8 to 32
* 40 ns before p1 rises.
VG32 G32 0 pwl(0 0
+ {11.10*period} 0 {11.10*period + 2n} {vdd}
+ {13.49*period} {vdd} {13.49*period + 2n} 0
+ {15.55*period} 0 {15.55*period + 2n} {vdd}
+ {17.75*period} {vdd} {17.75*period + 2n} 0
+ {19.99*period} 0 {19.99*period + 2n} {vdd})

* 0.8 FS at gain 32, 0.2 FS at gain 8, 0.05 FS at gain 2
VSIG SIG 0 {level}

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(g32) v(outp) v(outn)
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n 88.2u
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames
wrdata rangestep.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(g32)
rusage all
.endc
.end
