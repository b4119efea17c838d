* noise: input-referred noise estimate (.noise of each phase plus 2kT/Cin)
.include networks.sp
.param gain=8
.param rngv={gain == 2 ? vdd : 0}
.param sel32v={gain == 32 ? vdd : 0}
.param kx=1.2
.param kf=0.125

VSUP VDD 0 {vdd}
VRG RNG 0 {rngv}
VRGB RNGB 0 {vdd - rngv}
VS32 SEL32 0 {sel32v}
VS32B SEL32B 0 {vdd - sel32v}
VCA CA 0 dc 1.65 ac 1
IREFA VDD IREFA 10u
IREFB VDD IREFB 10u

* P1: CHARGE FROZEN ON X AS S3 OPENS
* The sampled charge is CX vX - Cin vA - Cf vY. vX and vA move together through Cin and the
* 2 kOhm source, so they are taken as one .noise output, referred to the input by Cin.
XAZ VDD IREFA CA XP XN XP XN OUTPA OUTNA RNG RNGB SEL32 SEL32B pga_p1
EQ Q 0 vol='{kx}*(v(XP)-v(XN)) - (v(xaz.an)-v(xaz.ap)) - {kf}*(v(xaz.yn)-v(xaz.yp))'

* P2: OTA, S2 AND S5 NOISE ON THE OUTPUT
XAMP VDD IREFB CA CMC CMC OUTP OUTN RNG RNGB SEL32 SEL32B pga_p2

* ARRAY CAPACITANCES
* One side of a spare cap_array driven on X gives Cin, Cf (Cf8, with Cx at gain 2, or Cf32) and
* CX. A parked group is a capacitor from X to ground.
XCAPM 0 ANM XM 0 0 YNM 0 ZNM 0 F8NM 0 F32NM 0 cap_array
RF8Y F8NM YNM {gain == 32 ? 1e15 : 1}
RF8G F8NM 0 {gain == 32 ? 1 : 1e15}
RF32Y F32NM YNM {gain == 32 ? 1 : 1e15}
RF32G F32NM 0 {gain == 32 ? 1e15 : 1}
VXM XM 0 dc 0 ac 1
VANM ANM 0 dc 0
VYNM YNM 0 dc 0
RZX ZNM XM {gain == 2 ? 1 : 1e15}
RZG ZNM 0 {gain == 2 ? 1e15 : 1}

.control
op
let op_cm_mv = 1000*max(abs((v(OUTPA) + v(OUTNA))/2 - v(xaz.vcm)), abs((v(OUTP) + v(OUTN))/2 - v(xamp.vcm)))
print op_cm_mv

ac lin 1 1k 1k
let cin_f = mag(i(VANM))/(2*pi*1e3)
let cf_f = mag(i(VYNM))/(2*pi*1e3)
let cx_array_f = mag(i(VXM))/(2*pi*1e3)
print cin_f cf_f cx_array_f

* CX takes 15 % over the array for the OTA gate (about 145 fF), wire and switch junctions.
let kx_run = 1.15*cx_array_f/cin_f
let kf_run = cf_f/cin_f
alterparam kx = $&kx_run
alterparam kf = $&kf_run
reset

noise v(Q) VCA dec 20 10 1g
setplot noise2
let vq_sq = onoise_total^2
print vq_sq

noise v(OUTP,OUTN) VCA dec 20 10 1g
setplot noise4
let vo_sq = onoise_total^2
print vo_sq
rusage all
.endc
.end
