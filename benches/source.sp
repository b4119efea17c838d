* shared stimulus for the transient benches
.include ../spice/saicds_pga.sp

.param thigh=2u
.param tlow=2u
.param rangev={gain == 2 ? vdd : 0}
.param g32v={gain == 32 ? vdd : 0}
.param powered=1
.param tramp=10u
.param tedge=5n

* SOLVER
* KLU in place of Sparse 1.3: about a fifth less time for the same time points and figures.
.option klu

* DEVICE UNDER TEST
XDUT VDD 0 INP INN OUTP OUTN CLK RANGE G32 IREF P2E saicds_pga

* SUPPLIES
* powered=0 ramps VDD from 0 V over tramp, for start-up. The reference and the next sampler
* run from VBENCH, so i(VSUP) is the IP's own.
VSUP VDD 0 pwl(0 {powered*vdd} {tramp} {vdd})
VBENCH VBENCH 0 {vdd}

* REFERENCE CURRENT
* 10 uA from a kit PMOS mirror, a few MOhm and bounded by VBENCH. An ideal current source into
* the IP's diode node stopped long records with "timestep too small" at IREF.
IREFD REFG 0 10u
XREFD REFG REFG VBENCH VBENCH sg13_hv_pmos w=10u l=4u
XREFO IREF REFG VBENCH VBENCH sg13_hv_pmos w=10u l=4u

* CLOCK
* CLK is high (p1) from t = 0, so the operating point is the auto-zero state. Its edges take
* tedge from 0 to 100 %, centred on the nominal edge, each drawn as ten straight segments. The
* corners are breakpoints, so no time step crosses more than a tenth of an edge. A 20 ns step
* across a 100 ns edge carried the whole clock chain through its switching in one step, and
* Newton's solution went to NaN. The list repeats from tedge/2, one period on.
VCLK CLKS 0 pwl(0 {vdd} {tedge/2} {vdd}
* falling edge, p1 to p2
+ {thigh - tedge/2 + 0*tedge/10} {1*vdd} {thigh - tedge/2 + 1*tedge/10} {0.9*vdd} {thigh - tedge/2 + 2*tedge/10} {0.8*vdd} {thigh - tedge/2 + 3*tedge/10} {0.7*vdd}
+ {thigh - tedge/2 + 4*tedge/10} {0.6*vdd} {thigh - tedge/2 + 5*tedge/10} {0.5*vdd} {thigh - tedge/2 + 6*tedge/10} {0.4*vdd} {thigh - tedge/2 + 7*tedge/10} {0.3*vdd}
+ {thigh - tedge/2 + 8*tedge/10} {0.2*vdd} {thigh - tedge/2 + 9*tedge/10} {0.1*vdd} {thigh - tedge/2 + 10*tedge/10} {0}
* rising edge, p2 to p1
+ {thigh + tlow - tedge/2 + 0*tedge/10} {0} {thigh + tlow - tedge/2 + 1*tedge/10} {0.1*vdd} {thigh + tlow - tedge/2 + 2*tedge/10} {0.2*vdd} {thigh + tlow - tedge/2 + 3*tedge/10} {0.3*vdd}
+ {thigh + tlow - tedge/2 + 4*tedge/10} {0.4*vdd} {thigh + tlow - tedge/2 + 5*tedge/10} {0.5*vdd} {thigh + tlow - tedge/2 + 6*tedge/10} {0.6*vdd} {thigh + tlow - tedge/2 + 7*tedge/10} {0.7*vdd}
+ {thigh + tlow - tedge/2 + 8*tedge/10} {0.8*vdd} {thigh + tlow - tedge/2 + 9*tedge/10} {0.9*vdd} {thigh + tlow - tedge/2 + 10*tedge/10} {1*vdd}
+ ) r={tedge/2}
RCLK CLKS CLK 100

* CHARGE AMPLIFIER MODEL
* Each deck drives SIG with the differential input. Single pole at 1 MHz, 1.65 V CM, 2 kOhm a side.
RPOLE SIG SIGF 1k
CPOLE SIGF 0 159.15p
ESP INPS 0 vol='1.65 + v(SIGF)/2'
ESN INNS 0 vol='1.65 - v(SIGF)/2'
RSP INPS INP 2k
RSN INNS INN 2k

* NEXT SAMPLER
* Kit TGs onto 1 pF, tracking while P2E is high. About 100 fF on P2E with its wire.
XSINVP P2EB P2E VBENCH VBENCH sg13_hv_pmos w=2u l=0.4u
XSINVN P2EB P2E 0 0 sg13_hv_nmos w=1u l=0.45u
XSPN OUTP P2E SAMPP 0 sg13_hv_nmos w=2u l=0.45u
XSPP OUTP P2EB SAMPP VBENCH sg13_hv_pmos w=4u l=0.4u
XSNN OUTN P2E SAMPN 0 sg13_hv_nmos w=2u l=0.45u
XSNP OUTN P2EB SAMPN VBENCH sg13_hv_pmos w=4u l=0.4u
CHP SAMPP 0 1p
CHN SAMPN 0 1p
XWP2E P2E 0 cparasitic c=50f

* SETTLED START
* The charge on CMC sets the output CM, and the decks start where the CMFB has settled it. BCMC,
* a 1 mS conductance, holds CMC at vbcm in the operating point, where the outputs sit at vcm.
* Through the first microsecond of p1 it holds the Castello relation instead, CMC - vbcm =
* output CM - vcm + cmcshift, and the OTA moves the output CM to where the settled CMFB keeps
* it. Then it carries no current. The relation is not held in the operating point itself, because
* Newton's method then needed source stepping at ss_hot and 1,100 more iterations at tt.
* cmcshift is the relation at the end of a settled p1 on the extracted core: -9.8 to -10.4 mV
* at 3.0 V, -13.5 to -13.8 mV at 3.3 V and -17.2 to -17.6 mV at 3.6 V in both ranges, within
* 0.4 mV of this line. It follows the supply because it comes from the switches' charge and from
* the output CM moving between the phases. make settled-check measures it again.
* The RANGE and G32 latch masters are set too, because their slaves are transparent in the first p1. The phase
* nets get a nodeset, since the operating point can fail at the non-overlap latch without it.
* Under mismatch at ss_cold that was not enough, so the latch's inner nets get their p1 state too.
* powered=0 (start-up) zeroes every value, for a run with uic from uncharged capacitors.
.param tsettle=1u
.param cmcshift={-0.0137 - 0.012*(vdd - 3.3)}
.nodeset v(xdut.xclk.clock_b)=0 v(xdut.xclk.clock_t)={vdd} v(xdut.xclk.p1_start)=0 v(xdut.xclk.p2_start)={vdd}
+ v(xdut.xclk.p1_early)={vdd} v(xdut.xclk.p2_early)=0 v(xdut.xclk.p1_late)={vdd} v(xdut.xclk.p2_late)=0
+ v(xdut.xclk.p1_feedback)=0 v(xdut.xclk.p2_feedback)={vdd} v(xdut.xclk.p1_sense)=0 v(xdut.xclk.p2_sense)={vdd}
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1e)={vdd} v(xdut.p1eb)=0 v(xdut.p2)=0 v(xdut.p2b)={vdd} v(P2E)=0 v(xdut.p2eb)={vdd}
.ic v(xdut.vcm)={powered*vdd/2} v(OUTP)={powered*vdd/2} v(OUTN)={powered*vdd/2}
+ v(SAMPP)={powered*vdd/2} v(SAMPN)={powered*vdd/2} v(xdut.rng)={powered*rangev}
+ v(xdut.rngb)={powered*(vdd - rangev)} v(xdut.xclk.master)={powered*(vdd - rangev)}
+ v(xdut.sel32)={powered*g32v} v(xdut.sel32b)={powered*(vdd - g32v)} v(xdut.xclk.g32_master)={powered*(vdd - g32v)}
BCMC 0 xdut.xcore.cmc i={powered} * (time > {tsettle} ? 0 : 1m * (v(xdut.vbcm) - v(xdut.xcore.cmc) +
+ (time > 0 ? {cmcshift} + (v(OUTP) + v(OUTN))/2 - v(xdut.vcm) : 0)))
