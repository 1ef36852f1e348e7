* comparator stand-in: RB's voltage is 0.2 VDD through a 20 us lag, which never settles in 5 us
.subckt comparator INP INN OUT VDD VSS
Bsource S VSS V = 0.2 * v(VDD, VSS)
Rfilter S B 100k
Cfilter B VSS 200p
Vfoot E VSS 0
Rout OUT VSS 1Meg
.ends
