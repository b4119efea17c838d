* startup: supply ramp from uncharged capacitors, against a run started settled
.include source.sp
.param gain=8
.param fs={1.0/gain}

VRANGE RANGE 0 {rangev}

* A constant half-scale input, so a circuit stuck at a rail or at reset never looks ready.
VSIG SIG 0 {0.5*fs}

.control
save v(xdut.vbcm) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm) v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* SETTLED REFERENCE
* CMC settles about 9 mV above vbcm
tran 1n 2n
let cmc_start = v(xdut.vbcm)[0] + 0.009
alterparam cmc0 = $&cmc_start
reset
tran 20n 16.2u
wrdata startup_settled.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)

* POWER-UP
* VDD ramps over 10 us while CLK and IREF run. uic with every initial value at zero leaves
* every capacitor uncharged.
alterparam powered = 0
reset
tran 20n 100.2u uic
wrdata startup_powered.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(p2e) v(xdut.vcm)
rusage all
.endc
.end
