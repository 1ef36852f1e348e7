* Stand-in comparator: no window, a linear 1 mV edge centred 12.34 mV above INN
.subckt comparator INP INN OUT VDD VSS
Bout OUT VSS V = v(VDD,VSS) * min(max((v(INP,INN) - 12.34m) / 1m + 0.5, 0), 1)
.ends
