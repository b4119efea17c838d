.include ../spice/ota_fc.sp
.include ../spice/cmfb_sc.sp
.include ../spice/sw_tg.sp
.include ../spice/cap_array.sp

.subckt pga_core VDD VSS INP INN OUTP OUTN p1 p1b p1e p1eb p2 p2b rng rngb sel32 sel32b vbp vbpc vbnc vbn vbcm vcm

* AMPLIFIER AND CM LOOP
XOTA VDD VSS XP XN OUTP OUTN CMC vbp vbpc vbnc vbn ota_fc
XCMFB VDD VSS OUTP OUTN CMC vcm vbcm p1 p1b p2 p2b cmfb_sc
XCAP AP AN XP XN YP YN ZP ZN F8P F8N F32P F32N VSS cap_array

* INPUT SAMPLING
* S1 is about 0.7 kOhm, small against the 2 kOhm source on 2 pF.
XS1P INP AP p1 p1b VDD VSS sw_tg wn=4u wp=8u
XS1N INN AN p1 p1b VDD VSS sw_tg wn=4u wp=8u
* S2 is split into two halves, one in each switch column, and AP and AN carry one dummy set each.
XS2P AP AN p2 p2b VDD VSS sw_tg wn=2u wp=4u
XS2N AN AP p2 p2b VDD VSS sw_tg wn=2u wp=4u

* AUTO-ZERO
* S3 sits inside the unity-gain loop, so Ron must stay under 5 kOhm at ss_cold and mid-rail
* (3 kOhm here) to keep its pole off the loop's crossover.
XS3P OUTP XN p1e p1eb VDD VSS sw_tg wn=1u wp=2u
XS3N OUTN XP p1e p1eb VDD VSS sw_tg wn=1u wp=2u

* FEEDBACK PLATES
XS4P vcm YP p1 p1b VDD VSS sw_tg wn=2u wp=4u        ; resets Cf and Cx to vcm
XS4N vcm YN p1 p1b VDD VSS sw_tg wn=2u wp=4u
XS5P OUTP YP p2 p2b VDD VSS sw_tg wn=2u wp=4u       ; 1.5 kOhm into 1 pF keeps the p2 feedback pole above 100 MHz
XS5N OUTN YN p2 p2b VDD VSS sw_tg wn=2u wp=4u

* RANGE
* rng high joins Cx to X for gain 2; rngb parks its top plate on vcm for gains 8 and 32.
XRGP XN ZP rng rngb VDD VSS sw_tg wn=2u wp=4u
XRGN XP ZN rng rngb VDD VSS sw_tg wn=2u wp=4u
XRVP vcm ZP rngb rng VDD VSS sw_tg wn=1u wp=2u
XRVN vcm ZN rngb rng VDD VSS sw_tg wn=1u wp=2u

* GAIN 32
* sel32 joins Cf32's bottom plate to Y and parks Cf8's on vcm; sel32b does the reverse. They move
* only at a range change, inside p1. Switched at the bottom plate, a parked group hangs on X
* as a capacitor to vcm, which carries no charge a cycle, and X gains no switch junction.
XF8P YP F8P sel32b sel32 VDD VSS sw_tg wn=4u wp=8u      ; in series with S5 in p2: 0.75 kOhm on 250 fF is a 0.2 ns pole
XF8N YN F8N sel32b sel32 VDD VSS sw_tg wn=4u wp=8u
XF8VP vcm F8P sel32 sel32b VDD VSS sw_tg wn=1u wp=2u    ; parks Cf8 at gain 32
XF8VN vcm F8N sel32 sel32b VDD VSS sw_tg wn=1u wp=2u
XF32P YP F32P sel32 sel32b VDD VSS sw_tg wn=1u wp=2u    ; 3 kOhm on 62.5 fF is a 0.2 ns pole
XF32N YN F32N sel32 sel32b VDD VSS sw_tg wn=1u wp=2u
XF32VP vcm F32P sel32b sel32 VDD VSS sw_tg wn=1u wp=2u  ; parks Cf32 at gains 8 and 2
XF32VN vcm F32N sel32b sel32 VDD VSS sw_tg wn=1u wp=2u

.ends pga_core
