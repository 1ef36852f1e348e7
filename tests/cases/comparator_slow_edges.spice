* Stand-in comparator: the Schmitt trigger driving OUT through 100 kohm when high and 300 kohm when low
.subckt comparator INP INN OUT VDD VSS
Bstate STATE VSS V = v(VDD,VSS) * 0.5 * (1 + tanh((v(INP,INN) - 20m + 40m * v(STATE,VSS) / v(VDD,VSS)) / 1m))
Bout STATE OUT I = v(STATE,OUT) * (1 / 300k + (1 / 100k - 1 / 300k) * v(STATE,VSS) / v(VDD,VSS))
.ends
