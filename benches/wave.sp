* wave: whole circuit, DC staircase and 2.5 kHz sine over 100 cycles
.include source.sp
.param gain=8
.param fs={1.0/gain}
.param period=4u
.param tsine={36*period - period/4}

VRANGE RANGE 0 {rangev}
VG32 G32 0 {g32v}

* STIMULUS
* Nine levels from -FS to +FS, four cycles each, each step in the middle of p2. Then a sine at
* 0.9 FS from its zero crossing, added in series.
VSTAIR SIGS 0 pwl(0 {-fs}
+ {4*period - period/4} {-fs} {4*period - period/4 + 10n} {-0.75*fs}
+ {8*period - period/4} {-0.75*fs} {8*period - period/4 + 10n} {-0.5*fs}
+ {12*period - period/4} {-0.5*fs} {12*period - period/4 + 10n} {-0.25*fs}
+ {16*period - period/4} {-0.25*fs} {16*period - period/4 + 10n} 0
+ {20*period - period/4} 0 {20*period - period/4 + 10n} {0.25*fs}
+ {24*period - period/4} {0.25*fs} {24*period - period/4 + 10n} {0.5*fs}
+ {28*period - period/4} {0.5*fs} {28*period - period/4 + 10n} {0.75*fs}
+ {32*period - period/4} {0.75*fs} {32*period - period/4 + 10n} {fs}
+ {tsine} {fs} {tsine + 10n} 0)
VSINE SIG SIGS sin(0 {0.9*fs} 2.5k {tsine})

.control
save v(xdut.vbcm) v(xdut.xcore.cmc) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(outp) v(outn)
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n 400.2u
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames
wrdata wave.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(xdut.xcore.cmc) v(xdut.vbcm)
rusage all
.endc
.end
