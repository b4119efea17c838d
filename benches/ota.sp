* ota: open-loop gain of ota_fc with its bias, at vcm and at full-scale output
.include ../spice/ota_fc.sp
.include ../spice/bias_casc.sp
.param gain=8
.param vodiff=0

VSUP VDD 0 {vdd}
IREF VDD IREF 10u
XBIAS VDD 0 IREF vbp vbpc vbnc vbn vbcm vcm bias_casc
XOTA VDD 0 XP XN OUTP OUTN CMC vbp vbpc vbnc vbn ota_fc

* CM loop closed by the Castello relation, as the SC CMFB holds it
ECMC CMC 0 vol='(v(OUTP)+v(OUTN))/2 + v(vbcm) - v(vcm)'

* DC unity feedback through inductors, with vodiff across the outputs; AC drive through capacitors
LFP OUTN FBP 1e6
VOP FBP XP {-vodiff/2}
LFN OUTP FBN 1e6
VON FBN XN {vodiff/2}
CIP XP INP 1
CIN XN INN 1
VINP INP 0 dc 0 ac 0.5
VINN INN 0 dc 0 ac -0.5

* The p2 load: next sampler, Cx, Cf in series with X, CMFB and wiring
COP OUTP 0 2.5p
CON OUTN 0 2.5p

.control
op
let vout_v = v(OUTP) - v(OUTN)
print vout_v
ac dec 20 10 1g
let a = v(OUTP) - v(OUTN)
let a_db = db(a)
meas ac a0_db find a_db at=10
meas ac gbw_hz when a_db=0
rusage all
.endc
.end
