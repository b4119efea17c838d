* supply: mean supply current over ten cycles at 250 kS/s
.include source.sp
.param gain=8
.param fs={1.0/gain}

VRANGE RANGE 0 {rangev}
VG32 G32 0 {g32v}
VSIG SIG 0 sin(0 {0.9*fs} 2.5k)

.control
save v(xdut.vbcm) i(VSUP) v(outp) v(outn) v(xdut.vcm)
* Steps of up to 100 ns where the circuit is still; every CLK edge is cut into breakpoints.
tran 100n 48u
meas tran supply_avg avg i(VSUP) from=8u to=48u
let idd_ma = -1000*supply_avg
print idd_ma
rusage all
.endc
.end
