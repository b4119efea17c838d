* loops: auto-zero loop (p1) and CM loop (p2) phase margins
.include networks.sp
.param gain=8
.param rdc=1e9
.param rngv={gain == 2 ? vdd : 0}
.param sel32v={gain == 32 ? vdd : 0}

VSUP VDD 0 {vdd}
VRG RNG 0 {rngv}
VRGB RNGB 0 {vdd - rngv}
VS32 SEL32 0 {sel32v}
VS32B SEL32B 0 {vdd - sel32v}
VCA CA 0 1.65
IREFA VDD IREFA 10u
IREFB VDD IREFB 10u

* AUTO-ZERO LOOP, BROKEN AT THE OTA GATES
XAZ VDD IREFA CA GXP GXN XP XN OUTPA OUTNA RNG RNGB SEL32 SEL32B pga_p1 rdc={rdc}
VZP GXP XP dc 0 ac 0
VZN GXN XN dc 0 ac 0
IZP 0 GXP dc 0 ac 0
IZN 0 GXN dc 0 ac 0

* CM LOOP, BROKEN AT THE CMC GATES
XCM VDD IREFB CA GCMC CMC OUTPB OUTNB RNG RNGB SEL32 SEL32B pga_p2 rdc={rdc}
VZC GCMC CMC dc 0 ac 0
IZC 0 GCMC dc 0 ac 0

.control
op
let cm_az = (v(OUTPA) + v(OUTNA))/2 - v(xaz.vcm)
let cm_cm = (v(OUTPB) + v(OUTNB))/2 - v(xcm.vcm)
let op_cm_mv = 1000*max(abs(cm_az), abs(cm_cm))
print op_cm_mv

* Middlebrook double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
alter VZP acmag = 0.5
alter VZN acmag = -0.5
alter VZC acmag = 1
ac dec 40 100 1g
let tv_az = -(v(XP) - v(XN))/(v(GXP) - v(GXN))
let tv_cm = -v(CMC)/v(GCMC)

alter VZP acmag = 0
alter VZN acmag = 0
alter VZC acmag = 0
alter IZP acmag = 0.5
alter IZN acmag = -0.5
alter IZC acmag = 1
ac dec 40 100 1g
let iy_az = i(VZP) - i(VZN)
let ti_az = iy_az/(1 - iy_az)
let iy_cm = i(VZC)
let ti_cm = iy_cm/(1 - iy_cm)

let t_az = (ac1.tv_az*ti_az - 1)/(ac1.tv_az + ti_az + 2)
let t_cm = (ac1.tv_cm*ti_cm - 1)/(ac1.tv_cm + ti_cm + 2)
let t_az_db = db(t_az)
let t_cm_db = db(t_cm)
let t_az_ph = 180/pi*cph(t_az)
let t_cm_ph = 180/pi*cph(t_cm)
set wr_singlescale
set wr_vecnames
wrdata loops_az_gain.txt t_az_db t_az_ph
wrdata loops_cm_gain.txt t_cm_db t_cm_ph
meas ac fu_az when t_az_db=0 fall=1
meas ac fu_cm when t_cm_db=0 fall=1
meas ac ph_az find t_az_ph when t_az_db=0 fall=1
meas ac ph_cm find t_cm_ph when t_cm_db=0 fall=1
let pm_az_deg = 180 + ph_az
let pm_cmfb_deg = 180 + ph_cm
print pm_az_deg pm_cmfb_deg
rusage all
.endc
.end
