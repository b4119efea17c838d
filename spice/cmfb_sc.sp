.subckt cmfb_sc VDD VSS OUTP OUTN CMC vcm vbcm p1 p1b p2 p2b

* SENSE CAPACITORS
* Cc carries vcm - vbcm once settled, so CMC = output CM + vbcm - vcm.
XCCP OUTP CMC cap_cmim w=11.5u l=11.5u        ; 200 fF, a tenth of the OTA load
XCCN OUTN CMC cap_cmim w=11.5u l=11.5u        ; matches XCCP

* REFRESH CAPACITORS
* Cs = Cc/2 pulls a CM error down by a third each cycle.
XCSP csp_top csp_bot cap_cmim w=8.1u l=8.1u   ; 100 fF
XCSN csn_top csn_bot cap_cmim w=8.1u l=8.1u   ; matches XCSP

* REFRESH IN P1
* All eight switches are the smallest sw_tg with a legal dummy. Their Ron settles Cs in a few ns.
XS1P vcm csp_top p1 p1b VDD VSS sw_tg wn=0.6u wp=1.2u    ; smallest switch with a legal half-size dummy
XS1N vcm csn_top p1 p1b VDD VSS sw_tg wn=0.6u wp=1.2u
XS2P vbcm csp_bot p1 p1b VDD VSS sw_tg wn=0.6u wp=1.2u
XS2N vbcm csn_bot p1 p1b VDD VSS sw_tg wn=0.6u wp=1.2u

* ACROSS CC IN P2
XS3P OUTP csp_top p2 p2b VDD VSS sw_tg wn=0.6u wp=1.2u
XS3N OUTN csn_top p2 p2b VDD VSS sw_tg wn=0.6u wp=1.2u
XS4P CMC csp_bot p2 p2b VDD VSS sw_tg wn=0.6u wp=1.2u
XS4N CMC csn_bot p2 p2b VDD VSS sw_tg wn=0.6u wp=1.2u
.ends cmfb_sc
