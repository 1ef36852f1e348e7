* res_array: chain resistance at tt from an operating point
.lib cornerRES.lib res_typ
.include res_array.spice

X1 top 0 0 res_array
V1 top 0 0.1

.control
op
let resistance = 0.1 / abs(i(v1))
print resistance
.endc
.end
