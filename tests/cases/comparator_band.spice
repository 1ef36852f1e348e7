* Stand-in comparator: OUT high only while INP is 10 to 30 mV above INN
.subckt comparator INP INN OUT VDD VSS
Bout OUT VSS V = v(VDD,VSS) * min(max((v(INP,INN) - 10m) / 1m, 0), 1) * min(max((30m - v(INP,INN)) / 1m, 0), 1)
.ends
