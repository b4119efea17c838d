* Flat core for the model bench tests: 250 fF units and a Cf32 unit of its own size, the N side the mirror of the P side
.subckt pga_core VDD VSS INP INN OUTP OUTN p1 p1b p1e p1eb p2 p2b rng rngb sel32 sel32b vbp vbpc vbnc vbn vbcm vcm
X0 xn ap cap_cmim l=12.86u w=12.86u
X1 xp an cap_cmim l=12.86u w=12.86u
X2 xn ap cap_cmim l=12.86u w=12.86u
X3 xp an cap_cmim l=12.86u w=12.86u
X4 xn ap cap_cmim l=12.86u w=12.86u
X5 xp an cap_cmim l=12.86u w=12.86u
X6 xn ap cap_cmim l=12.86u w=12.86u
X7 xp an cap_cmim l=12.86u w=12.86u
X8 xn ap cap_cmim l=12.86u w=12.86u
X9 xp an cap_cmim l=12.86u w=12.86u
X10 xn ap cap_cmim l=12.86u w=12.86u
X11 xp an cap_cmim l=12.86u w=12.86u
X12 xn ap cap_cmim l=12.86u w=12.86u
X13 xp an cap_cmim l=12.86u w=12.86u
X14 xn ap cap_cmim l=12.86u w=12.86u
X15 xp an cap_cmim l=12.86u w=12.86u
X16 xn f8p cap_cmim l=12.86u w=12.86u
X17 xp f8n cap_cmim l=12.86u w=12.86u
X18 zp yp cap_cmim l=12.86u w=12.86u
X19 zn yn cap_cmim l=12.86u w=12.86u
X20 zp yp cap_cmim l=12.86u w=12.86u
X21 zn yn cap_cmim l=12.86u w=12.86u
X22 zp yp cap_cmim l=12.86u w=12.86u
X23 zn yn cap_cmim l=12.86u w=12.86u
X24 VSS VSS cap_cmim l=12.86u w=12.86u
X25 VSS VSS cap_cmim l=12.86u w=12.86u
X26 VSS VSS cap_cmim l=12.86u w=12.86u
X27 VSS VSS cap_cmim l=12.86u w=12.86u
X28 xn vbp VDD VDD sg13_hv_pmos w=10u l=0.5u
X29 xn f32p cap_cmim l=6.4u w=6.4u
X30 xp f32n cap_cmim l=6.4u w=6.4u
X31 yp sel32b f8p VSS sg13_hv_nmos w=4u l=0.45u
X32 yn sel32b f8n VSS sg13_hv_nmos w=4u l=0.45u
X33 yp sel32 f32p VSS sg13_hv_nmos w=1u l=0.45u
X34 yn sel32 f32n VSS sg13_hv_nmos w=1u l=0.45u
Cw0 ap xn 10f
Cw1 an xn 4f
Cw2 yp xn 1f
Cw3 yn xn 0.2f
Cw4 OUTP xn 0.3f
Cw5 OUTN xn 0.1f
Cw6 zp xn 1.5f
Cw7 zn xn 0.5f
Cw8 VSS xn 60f
Cw9 an xp 10f
Cw10 ap xp 4f
Cw11 yn xp 1f
Cw12 yp xp 0.2f
Cw13 OUTN xp 0.3f
Cw14 OUTP xp 0.1f
Cw15 zn xp 1.5f
Cw16 zp xp 0.5f
Cw17 VSS xp 60f
Cw18 xn xp 20f
Cw22 f8p xn 0.4f
Cw23 f8n xn 0.1f
Cw24 f32p xn 0.6f
Cw25 f32n xn 0.2f
Cw26 f8n xp 0.4f
Cw27 f8p xp 0.1f
Cw28 f32n xp 0.6f
Cw29 f32p xp 0.2f
Cw19 yp OUTP 5f
Cw20 ap VSS
+ 3f
.ends pga_core
