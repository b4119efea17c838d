* RC networks with a known kT/C, printed as the noise bench prints its terms
* a: 10 kOhm on 1 pF stands for the p1 term (kT/1p). b: 10 kOhm on 0.5 pF stands for the p2
* output term (kT/0.5p). cin_f is 1 pF.
VIN x 0 dc 0 ac 1
RX x 0 1k
RA a 0 10k
CA a 0 1p
RB b 0 10k
CB b 0 0.5p
.control
noise v(a) VIN dec 50 1 100g
setplot noise2
let vq_sq = onoise_total^2
print vq_sq
noise v(b) VIN dec 50 1 100g
setplot noise4
let vo_sq = onoise_total^2
print vo_sq
let cin_f = 1e-12
print cin_f
.endc
.end
