* Stand-in comparator: a behavioural Schmitt trigger, about 17 mV each side of INN
.subckt comparator INP INN OUT VDD VSS
Bstate STATE VSS V = v(VDD,VSS) * 0.5 * (1 + tanh((v(INP,INN) - 20m + 40m * v(STATE,VSS) / v(VDD,VSS)) / 1m))
Bout OUT VSS V = v(STATE,VSS)
.ends
