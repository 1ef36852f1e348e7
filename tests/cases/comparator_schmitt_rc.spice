* Stand-in comparator: the behavioural Schmitt trigger with a 1 ns time constant on its state
.subckt comparator INP INN OUT VDD VSS
Bdrive DRIVE VSS V = v(VDD,VSS) * 0.5 * (1 + tanh((v(INP,INN) - 20m + 40m * v(STATE,VSS) / v(VDD,VSS)) / 1m))
Rstate DRIVE STATE 1k
Cstate STATE VSS 1p
Bout OUT VSS V = v(STATE,VSS)
.ends
