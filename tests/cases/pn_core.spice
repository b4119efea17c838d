* pga_core, extracted by Magic
.subckt pga_core VDD VSS INP INN OUTP OUTN p1 p1b p1e p1eb p2 p2b rng rngb vbp vbpc vbnc vbn vbcm vcm
X0 xn p1e OUTP VSS sg13_hv_nmos ad=0.5p pd=2u as=0.25p ps=2u w=1u l=0.45u pre_layout=0
X1 OUTN p1e xp VSS sg13_hv_nmos ad=0.25p pd=2u as=0.75p ps=2u w=1u l=0.45u pre_layout=0
X2 xn ap cap_cmim l=12.86u w=12.86u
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
.ends pga_core
