.subckt sw_tg A B EN ENB VDD VSS wn=1u wp=2u
* Dummies sit on B, the capacitor side, and take half of the channel charge back when the
* switch opens, so they are driven by the opposite phase.
XMN A EN B VSS sg13_hv_nmos w={wn} l=0.45u ng=1
XMP A ENB B VDD sg13_hv_pmos w={wp} l=0.40u ng=1
XDN B ENB B VSS sg13_hv_nmos w={wn/2} l=0.45u ng=1
XDP B EN B VDD sg13_hv_pmos w={wp/2} l=0.40u ng=1
.ends sw_tg
