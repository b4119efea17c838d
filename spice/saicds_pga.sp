.include ../spice/pga_core.sp
.include ../spice/bias_casc.sp
.include ../spice/clkgen.sp

.subckt saicds_pga VDD VSS INP INN OUTP OUTN CLK RANGE G32 IREF P2E

XBIAS VDD VSS IREF vbp vbpc vbnc vbn vbcm vcm bias_casc
XCLK VDD VSS CLK RANGE G32 p1 p1b p1e p1eb p2 p2b P2E p2eb rng rngb sel32 sel32b clkgen
XCORE VDD VSS INP INN OUTP OUTN p1 p1b p1e p1eb p2 p2b rng rngb sel32 sel32b vbp vbpc vbnc vbn vbcm vcm pga_core

* WIRE LOADS
* Routes from clkgen and bias_casc to the core, about 200 um each.
XWP1 p1 VSS cparasitic c=20f
XWP1B p1b VSS cparasitic c=20f
XWP1E p1e VSS cparasitic c=20f
XWP1EB p1eb VSS cparasitic c=20f
XWP2 p2 VSS cparasitic c=20f
XWP2B p2b VSS cparasitic c=20f
XWRG rng VSS cparasitic c=20f
XWRGB rngb VSS cparasitic c=20f
XWG32 sel32 VSS cparasitic c=20f
XWG32B sel32b VSS cparasitic c=20f
XWVBP vbp VSS cparasitic c=20f
XWVBPC vbpc VSS cparasitic c=20f
XWVBNC vbnc VSS cparasitic c=20f
XWVBN vbn VSS cparasitic c=20f
XWVBCM vbcm VSS cparasitic c=20f
XWVCM vcm VSS cparasitic c=20f
XWIREF IREF VSS cparasitic c=50f
XWP2E P2E VSS cparasitic c=20f
.ends saicds_pga
