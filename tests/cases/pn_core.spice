* pga_core, extracted by Magic
.subckt pga_core VDD VSS INP INN OUTP OUTN p1 p1b p1e p1eb p2 p2b rng rngb sel32 sel32b vbp vbpc vbnc vbn vbcm vcm
X0 xn p1e OUTP VSS sg13_hv_nmos ad=0.5p pd=2u as=0.25p ps=2u w=1u l=0.45u pre_layout=0
X1 OUTN p1e xp VSS sg13_hv_nmos ad=0.25p pd=2u as=0.75p ps=2u w=1u l=0.45u pre_layout=0
X2 xn ap cap_cmim l=10u w=20u
X3 xp an cap_cmim l=10u w=20u
X4 xn f8p cap_cmim l=5u w=5u
X5 xp f8n cap_cmim l=5u w=5u
X6 zp yp cap_cmim l=5u w=15u
X7 zn yn cap_cmim l=5u w=15u
X8 xn f32p cap_cmim l=2.5u w=2.5u
X9 xp f32n cap_cmim l=2.5u w=2.5u
X10 VSS VSS cap_cmim l=12.86u w=12.86u
Cw0 xn VSS 3e-14
Cw1 VSS xp 2.5e-14
Cw2 xn p1e 2e-16
Cw3 xp p1e 6e-16
Cw4 xn xp 4e-15
Cw5 ap yp 1e-15
Cw6 an yn 3e-15
Cw7 xn zp 5e-16
Cw8 xp zn 5e-16
Cw9 OUTP OUTN 1e-16
Cw10 xn xn 9e-15
Cw11 xn ap 1.6e-15
Cw12 xn an 4e-15
Cw13 xn f8p 1e-16
Cw14 xn yp 2e-16
Cw15 xn OUTP 1e-16
Cw16 xn yn 1.2e-15
Cw17 zp yn 1.6e-15
Cw18 xn f32p 5e-16
Cw19 xp an 1.6e-15
Cw20 xp ap 2.4e-15
Cw21 xp f8n 1e-16
Cw22 xp yn 2e-16
Cw23 xp OUTN 1e-16
Cw24 xp yp 1.2e-15
Cw25 zn yp 1.6e-15
Cw26 xp f32n 5e-16
Cw27 xn sel32 3e-16
.ends pga_core
