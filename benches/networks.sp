* auto-zero (p1) and amplification (p2) configurations for the small-signal benches
* The loops are closed inside pga_core, so these copies are wired from the leaf cells as in
* pga_core with the phases held, and leave the OTA gates (X, CMC) as ports to break or join.
.include ../spice/pga_core.sp
.include ../spice/bias_casc.sp

* DC PATHS
* Nodes that only capacitors reach get 1 GOhm paths that give the switched steady state. An
* open sw_tg leaks about 1 pA, so 1 TOhm no longer sets such a node. 1 GOhm is open above a few
* hundred Hz, and the paths make no noise.

.subckt pga_p1 VDD IREF CA GXP GXN XP XN OUTP OUTN RNG RNGB SEL32 SEL32B rdc=1e9
XBIAS VDD 0 IREF vbp vbpc vbnc vbn vbcm vcm bias_casc
RSRCP CA INP 2k
RSRCN CA INN 2k
XOTA VDD 0 GXP GXN OUTP OUTN CMC vbp vbpc vbnc vbn ota_fc
XCMFB VDD 0 OUTP OUTN CMC vcm vbcm VDD 0 0 VDD cmfb_sc
XCAP AP AN XP XN YP YN ZP ZN F8P F8N F32P F32N 0 cap_array
XS1P INP AP VDD 0 VDD 0 sw_tg wn=4u wp=8u
XS1N INN AN VDD 0 VDD 0 sw_tg wn=4u wp=8u
XS2P AP AN 0 VDD VDD 0 sw_tg wn=2u wp=4u
XS2N AN AP 0 VDD VDD 0 sw_tg wn=2u wp=4u
XS3P OUTP XN VDD 0 VDD 0 sw_tg wn=1u wp=2u
XS3N OUTN XP VDD 0 VDD 0 sw_tg wn=1u wp=2u
XS4P vcm YP VDD 0 VDD 0 sw_tg wn=2u wp=4u
XS4N vcm YN VDD 0 VDD 0 sw_tg wn=2u wp=4u
XS5P OUTP YP 0 VDD VDD 0 sw_tg wn=2u wp=4u
XS5N OUTN YN 0 VDD VDD 0 sw_tg wn=2u wp=4u
XRGP XN ZP RNG RNGB VDD 0 sw_tg wn=2u wp=4u
XRGN XP ZN RNG RNGB VDD 0 sw_tg wn=2u wp=4u
XRVP vcm ZP RNGB RNG VDD 0 sw_tg wn=1u wp=2u
XRVN vcm ZN RNGB RNG VDD 0 sw_tg wn=1u wp=2u
XF8P YP F8P SEL32B SEL32 VDD 0 sw_tg wn=4u wp=8u
XF8N YN F8N SEL32B SEL32 VDD 0 sw_tg wn=4u wp=8u
XF8VP vcm F8P SEL32 SEL32B VDD 0 sw_tg wn=1u wp=2u
XF8VN vcm F8N SEL32 SEL32B VDD 0 sw_tg wn=1u wp=2u
XF32P YP F32P SEL32 SEL32B VDD 0 sw_tg wn=1u wp=2u
XF32N YN F32N SEL32 SEL32B VDD 0 sw_tg wn=1u wp=2u
XF32VP vcm F32P SEL32B SEL32 VDD 0 sw_tg wn=1u wp=2u
XF32VN vcm F32N SEL32B SEL32 VDD 0 sw_tg wn=1u wp=2u
XWXP XP 0 cparasitic c=20f
XWXN XN 0 cparasitic c=20f
XWAP AP 0 cparasitic c=15f
XWAN AN 0 cparasitic c=15f
XWYP YP 0 cparasitic c=15f
XWYN YN 0 cparasitic c=15f
XWZP ZP 0 cparasitic c=10f
XWZN ZN 0 cparasitic c=10f
XWF8P F8P 0 cparasitic c=10f
XWF8N F8N 0 cparasitic c=10f
XWF32P F32P 0 cparasitic c=10f
XWF32N F32N 0 cparasitic c=10f
XWOP OUTP 0 cparasitic c=30f
XWON OUTN 0 cparasitic c=30f
XWCM CMC 0 cparasitic c=10f
* The next sampler is open in p1, so the outputs carry no 1 pF here.
ECMC CMCR 0 vol='(v(OUTP)+v(OUTN))/2 + v(vbcm) - v(vcm)'
RCMC CMCR CMC {rdc} noisy=0
.ends pga_p1

.subckt pga_p2 VDD IREF CA GCMC CMC OUTP OUTN RNG RNGB SEL32 SEL32B rdc=1e9
XBIAS VDD 0 IREF vbp vbpc vbnc vbn vbcm vcm bias_casc
RSRCP CA INP 2k
RSRCN CA INN 2k
XOTA VDD 0 XP XN OUTP OUTN GCMC vbp vbpc vbnc vbn ota_fc
XCMFB VDD 0 OUTP OUTN CMC vcm vbcm 0 VDD VDD 0 cmfb_sc
XCAP AP AN XP XN YP YN ZP ZN F8P F8N F32P F32N 0 cap_array
XS1P INP AP 0 VDD VDD 0 sw_tg wn=4u wp=8u
XS1N INN AN 0 VDD VDD 0 sw_tg wn=4u wp=8u
XS2P AP AN VDD 0 VDD 0 sw_tg wn=2u wp=4u
XS2N AN AP VDD 0 VDD 0 sw_tg wn=2u wp=4u
XS3P OUTP XN 0 VDD VDD 0 sw_tg wn=1u wp=2u
XS3N OUTN XP 0 VDD VDD 0 sw_tg wn=1u wp=2u
XS4P vcm YP 0 VDD VDD 0 sw_tg wn=2u wp=4u
XS4N vcm YN 0 VDD VDD 0 sw_tg wn=2u wp=4u
XS5P OUTP YP VDD 0 VDD 0 sw_tg wn=2u wp=4u
XS5N OUTN YN VDD 0 VDD 0 sw_tg wn=2u wp=4u
XRGP XN ZP RNG RNGB VDD 0 sw_tg wn=2u wp=4u
XRGN XP ZN RNG RNGB VDD 0 sw_tg wn=2u wp=4u
XRVP vcm ZP RNGB RNG VDD 0 sw_tg wn=1u wp=2u
XRVN vcm ZN RNGB RNG VDD 0 sw_tg wn=1u wp=2u
XF8P YP F8P SEL32B SEL32 VDD 0 sw_tg wn=4u wp=8u
XF8N YN F8N SEL32B SEL32 VDD 0 sw_tg wn=4u wp=8u
XF8VP vcm F8P SEL32 SEL32B VDD 0 sw_tg wn=1u wp=2u
XF8VN vcm F8N SEL32 SEL32B VDD 0 sw_tg wn=1u wp=2u
XF32P YP F32P SEL32 SEL32B VDD 0 sw_tg wn=1u wp=2u
XF32N YN F32N SEL32 SEL32B VDD 0 sw_tg wn=1u wp=2u
XF32VP vcm F32P SEL32B SEL32 VDD 0 sw_tg wn=1u wp=2u
XF32VN vcm F32N SEL32B SEL32 VDD 0 sw_tg wn=1u wp=2u
XWXP XP 0 cparasitic c=20f
XWXN XN 0 cparasitic c=20f
XWAP AP 0 cparasitic c=15f
XWAN AN 0 cparasitic c=15f
XWYP YP 0 cparasitic c=15f
XWYN YN 0 cparasitic c=15f
XWZP ZP 0 cparasitic c=10f
XWZN ZN 0 cparasitic c=10f
XWF8P F8P 0 cparasitic c=10f
XWF8N F8N 0 cparasitic c=10f
XWF32P F32P 0 cparasitic c=10f
XWF32N F32N 0 cparasitic c=10f
XWOP OUTP 0 cparasitic c=30f
XWON OUTN 0 cparasitic c=30f
XWCM CMC 0 cparasitic c=10f
* The next sampler tracks in p2. Its TG is small against the OTA's output resistance.
CSP OUTP 0 1p
CSN OUTN 0 1p
* X returns to the output it followed in p1, A to the input CM, CMC to the Castello relation.
RXP OUTN XP {rdc} noisy=0
RXN OUTP XN {rdc} noisy=0
RAP CA AP {rdc} noisy=0
RAN CA AN {rdc} noisy=0
ECMC CMCR 0 vol='(v(OUTP)+v(OUTN))/2 + v(vbcm) - v(vcm)'
RCMC CMCR CMC {rdc} noisy=0
.ends pga_p2
