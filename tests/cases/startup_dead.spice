* comparator stand-in: the reference is dead, with no voltage across RB at any time
.subckt comparator INP INN OUT VDD VSS
Rbias B VSS 100k
Rfoot E VSS 100k
Rout OUT VSS 1Meg
.ends
