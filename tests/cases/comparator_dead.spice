* Stand-in comparator: OUT held low
.subckt comparator INP INN OUT VDD VSS
Rout OUT VSS 1k
.ends
