* Flat core for the model bench tests: 250 fF units, the N side the mirror of the P side
.subckt pga_core VDD VSS INP INN OUTP OUTN p1 p1b p1e p1eb p2 p2b rng rngb vbp vbpc vbnc vbn vbcm vcm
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
X16 xn yp cap_cmim l=12.86u w=12.86u
X17 xp yn cap_cmim l=12.86u w=12.86u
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
Cw19 yp OUTP 5f
Cw20 ap VSS
+ 3f
.ends pga_core
