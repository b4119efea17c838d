* userbench: the IP in a plain integrator testbench, levels in both ranges
.include ../spice/saicds_pga.sp
.param period=4u
.param tedge=100n
.param ripple=25m
.param fripple=9.7k
.param fs8=0.125
.param fs2=0.5
.param tlevel={8*period}

XDUT VDD 0 INP INN OUTP OUTN CLK RANGE G32 IREF P2E saicds_pga

* SUPPLY AND REFERENCE
* 50 mVpp of ripple near 10 kHz and an ideal 10 uA reference
VSUP VDD 0 sin({vdd} {ripple} {fripple})
IREF VDD IREF 10u

* CLOCK
* A plain pulse with 100 ns edges, p2 first
VCLK CLKS 0 pulse(0 {vdd} 1u {tedge} {tedge} {period/2 - tedge} {period})
RCLK CLKS CLK 100

* RANGE
* Gain 2 from the eleventh cycle, each change in the middle of p2
VRANGE RANGE 0 pwl(0 0 {11*period} 0 {11*period + 10n} {vdd})
VG32 G32 0 0

* INPUT
* Charge amplifier model, 2 kOhm a side. Eight zero cycles, then one level a cycle, each
* change in the middle of p2.
VSIG SIG 0 pwl(0 0
+ {tlevel} 0 {tlevel + 10n} {0.9*fs8}
+ {tlevel + period} {0.9*fs8} {tlevel + period + 10n} {-0.9*fs8}
+ {tlevel + 2*period} {-0.9*fs8} {tlevel + 2*period + 10n} {0.5*fs8}
+ {tlevel + 3*period} {0.5*fs8} {tlevel + 3*period + 10n} {0.9*fs2}
+ {tlevel + 4*period} {0.9*fs2} {tlevel + 4*period + 10n} {-0.9*fs2}
+ {tlevel + 5*period} {-0.9*fs2} {tlevel + 5*period + 10n} {-0.3*fs2}
+ {tlevel + 6*period} {-0.3*fs2} {tlevel + 6*period + 10n} 0)
RPOLE SIG SIGF 1k
CPOLE SIGF 0 159.15p
ESP INPS 0 vol='1.65 + v(SIGF)/2'
ESN INNS 0 vol='1.65 - v(SIGF)/2'
RSP INPS INP 2k
RSN INNS INN 2k

* NEXT SAMPLER
* Kit TGs onto 1 pF, tracking while P2E is high
XSINVP P2EB P2E VDD VDD sg13_hv_pmos w=2u l=0.4u
XSINVN P2EB P2E 0 0 sg13_hv_nmos w=1u l=0.45u
XSPN OUTP P2E SAMPP 0 sg13_hv_nmos w=2u l=0.45u
XSPP OUTP P2EB SAMPP VDD sg13_hv_pmos w=4u l=0.4u
XSNN OUTN P2E SAMPN 0 sg13_hv_nmos w=2u l=0.45u
XSNP OUTN P2EB SAMPN VDD sg13_hv_pmos w=4u l=0.4u
CHP SAMPP 0 1p
CHN SAMPN 0 1p
CP2E P2E 0 100f

.control
save v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(g32) v(outp) v(outn)
tran 20n 64.2u
set wr_singlescale
set numdgt=16
set wr_vecnames
wrdata userbench.txt v(outp) v(outn) v(sampp) v(sampn) v(inp) v(inn) v(xdut.p1e) v(xdut.p1) v(p2e) v(xdut.vcm) v(range) v(g32)
rusage all
.endc
.end
