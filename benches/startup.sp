* startup: supply ramp from uncharged capacitors, against a run started settled
.include source.sp
.param gain=8
.param fs={1.0/gain}

VRANGE RANGE 0 {rangev}
VG32 G32 0 {g32v}

* A constant half-scale input, so a circuit stuck at a rail or at reset never looks ready.
VSIG SIG 0 {0.5*fs}

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm) v(outp) v(outn)
set wr_singlescale
* Every digit of a double, so that two time points a few fs apart stay apart.
set numdgt=16
set wr_vecnames

* SETTLED REFERENCE
tran 20n 16.2u
wrdata startup_settled.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)

* POWER-UP
* VDD ramps over 10 us while CLK and IREF run. uic with every initial value at zero leaves
* every capacitor uncharged.
alterparam powered = 0
reset
* 20 ns steps at most while the supply ramps and the clock generator starts.
tran 20n 100.2u uic
wrdata startup_powered.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)
rusage all
.endc
.end
