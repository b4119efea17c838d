* rangestep: RANGE and G32 toggled at five points of the cycle, every sample against its latched gain
.include source.sp
.param gain=8
.param period=4u
.param level=0.025

* RANGE AND G32
* One change a cycle, each at the next p1 edge: 8 to 2 early in p1, 2 to 32 late in p1, 32 to 2
* early in p2, 2 to 8 late in p1, 8 to 32 mid p2, 32 to 8 40 ns before p1 rises, 8 to 2 early
* in p2, 2 to 8 mid p2, 8 to 2 40 ns before p1 rises, 2 to 32 early in p1, RANGE falling under
* G32 early in p1, and 32 to 8 early in p1.
VRANGE RANGE 0 pwl(0 0
+ {1.10*period} 0 {1.10*period + 2n} {vdd}
+ {4.49*period} {vdd} {4.49*period + 2n} 0
+ {7.55*period} 0 {7.55*period + 2n} {vdd}
+ {8.75*period} {vdd} {8.75*period + 2n} 0
+ {9.99*period} 0 {9.99*period + 2n} {vdd}
+ {11.30*period} {vdd} {11.30*period + 2n} 0)
VG32 G32 0 pwl(0 0
+ {2.49*period} 0 {2.49*period + 2n} {vdd}
+ {3.55*period} {vdd} {3.55*period + 2n} 0
+ {5.75*period} 0 {5.75*period + 2n} {vdd}
+ {6.99*period} {vdd} {6.99*period + 2n} 0
+ {10.10*period} 0 {10.10*period + 2n} {vdd}
+ {12.10*period} {vdd} {12.10*period + 2n} 0)

* 0.8 FS at gain 32, 0.2 FS at gain 8, 0.05 FS at gain 2
VSIG SIG 0 {level}

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(g32) v(outp) v(outn)
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n 56.2u
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames
wrdata rangestep.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(g32)
rusage all
.endc
.end
