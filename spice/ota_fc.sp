.subckt ota_fc VDD VSS XP XN OUTP OUTN CMC vbp vbpc vbnc vbn

* TAIL AND INPUT PAIR
* Units are those of bias_casc: PMOS 30u/6u at 10 uA, NMOS 3u/6u at 5 uA. The long sources
* sit in strong inversion, so their gm and noise stay well below the input pair's.
XMT tail vbp VDD VDD sg13_hv_pmos w=240u l=6u ng=8       ; 8 units, 80 uA
XM1 foldn XP tail tail sg13_hv_pmos w=160u l=0.5u ng=16  ; weak inversion for gm, 40 uA
XM2 foldp XN tail tail sg13_hv_pmos w=160u l=0.5u ng=16   ; matches XM1

* FOLDING SINKS
* Half of each sink follows CMC, so the CMFB holds the output CM with vbcm = vbn.
XM3A foldn vbn VSS VSS sg13_hv_nmos w=18u l=6u ng=6      ; 6 units, 30 uA
XM3B foldn CMC VSS VSS sg13_hv_nmos w=18u l=6u ng=6      ; CMC half, same units
XM4A foldp vbn VSS VSS sg13_hv_nmos w=18u l=6u ng=6      ; mirror of XM3A
XM4B foldp CMC VSS VSS sg13_hv_nmos w=18u l=6u ng=6      ; mirror of XM3B

* NMOS CASCODES
* 20 uA keeps the fold pole near 150 MHz against the large input drains.
XM5 OUTN vbnc foldn VSS sg13_hv_nmos w=80u l=2u ng=8     ; 2 um for gm ro, 88 dB open loop
XM6 OUTP vbnc foldp VSS sg13_hv_nmos w=80u l=2u ng=8     ; matches XM5

* PMOS CASCODES AND SOURCES
XM7 OUTN vbpc srcn VDD sg13_hv_pmos w=80u l=1u ng=8      ; wide for a small VSG, keeps the upper swing
XM8 OUTP vbpc srcp VDD sg13_hv_pmos w=80u l=1u ng=8      ; matches XM7
XM9 srcn vbp VDD VDD sg13_hv_pmos w=60u l=6u ng=2        ; 2 units, 20 uA
XM10 srcp vbp VDD VDD sg13_hv_pmos w=60u l=6u ng=2       ; matches XM9
.ends ota_fc
