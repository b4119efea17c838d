.subckt bias_casc VDD VSS IREF vbp vbpc vbnc vbn vbcm vcm

* REFERENCE DIODE
* Unit NMOS source is 3u/6u at 5 uA, unit PMOS source 30u/6u at 10 uA, the densities of ota_fc.
XMN1 IREF IREF VSS VSS sg13_hv_nmos w=6u l=6u ng=2     ; two units take IREF = 10 uA
XCN1 IREF VSS cap_cmim w=10u l=10u                     ; 150 fF, the diode node is otherwise only gates

* PMOS REFERENCE
XMN2 vbp IREF VSS VSS sg13_hv_nmos w=6u l=6u ng=2      ; 10 uA into the PMOS diode
XMP2 vbp vbp VDD VDD sg13_hv_pmos w=30u l=6u ng=2      ; one PMOS unit

* NMOS SOURCE BIAS
* Its own diode, so the IREF pin and its wiring never reach the OTA sinks.
XMP6 vbn vbp VDD VDD sg13_hv_pmos w=15u l=6u ng=1      ; half unit, 5 uA
XMN6 vbn vbn VSS VSS sg13_hv_nmos w=3u l=6u ng=1       ; one unit
XCN6 vbn VSS cap_cmim w=10u l=10u                      ; 150 fF against gate kick

* CMFB REFERENCE
* Separate diode, so the CMFB refresh charge never lands on vbn. It is drawn 3 % narrower than a
* unit, which raises vbcm by about 9 mV and brings the settled output CM from 7 to 10 mV above
* vcm to within 3 mV of it at every corner.
XMP3 vbcm vbp VDD VDD sg13_hv_pmos w=15u l=6u ng=1     ; 5 uA
XMN3 vbcm vbcm VSS VSS sg13_hv_nmos w=2.9u l=6u ng=1   ; vbcm about 9 mV above vbn
XCN3 vbcm VSS cap_cmim w=10u l=10u                     ; 150 fF, takes the Cs refresh charge

* NMOS CASCODE BIAS
* A narrow long diode sits about 0.5 V above the cascode's own VGS, which puts the sinks well
* into saturation.
XMP4 vbnc vbp VDD VDD sg13_hv_pmos w=15u l=6u ng=1     ; 5 uA
XMN4 vbnc vbnc VSS VSS sg13_hv_nmos w=1u l=5u ng=1    ; low W/L, puts the fold nodes near 0.5 V

* PMOS CASCODE BIAS
XMN5 vbpc IREF VSS VSS sg13_hv_nmos w=3u l=6u ng=1     ; 5 uA
XMP5 vbpc vbpc VDD VDD sg13_hv_pmos w=3u l=3u ng=1     ; leaves about 0.35 V on the PMOS sources

* MID-RAIL REFERENCE
* 2 x 330 kOhm of rhigh, 5 uA at 3.3 V.
XRT VDD vcm VSS rhigh w=0.5u l=112u                    ; 330 kOhm, 5 uA at 3.3 V
XRB vcm VSS VSS rhigh w=0.5u l=112u                    ; matches XRT, so vcm = VDD/2
XCM vcm VSS cap_cmim w=37u l=37u                       ; 2.05 pF, holds vcm through the switch kicks
.ends bias_casc
