* comparator stand-in: the operating point runs at 0.66 V across RB, the transient stays dead
.subckt comparator INP INN OUT VDD VSS
Vbias B E dc 0.66 pwl(0 0 1 0)
Rfoot E VSS 100k
Rout OUT VSS 1Meg
.ends
