* comparator stand-in: RB's voltage is 0.2 VDD through a 0.9 us lag, kicked by INP through 1 pF
.subckt comparator INP INN OUT VDD VSS
Bsource S VSS V = 0.2 * v(VDD, VSS)
Rfilter S B 100k
Cfilter B VSS 8p
Ckick INP B 1p
Vfoot E VSS 0
Rout OUT VSS 1Meg
.ends
