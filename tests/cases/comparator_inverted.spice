* Stand-in comparator: OUT high below INN, low above it
.subckt comparator INP INN OUT VDD VSS
Bout OUT VSS V = v(VDD,VSS) * min(max((v(INN,INP)) / 1m + 0.5, 0), 1)
.ends
