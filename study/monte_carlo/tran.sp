* Delay of the comparator into 0.1 pF
.param vdd=3.3 vcm=1.65 trip_upper=1.68 trip_lower=1.62
.csparam tran_upper = {trip_upper}
.csparam tran_lower = {trip_lower}
Vdd vdd 0 {vdd}
Vinn inn 0 {vcm}
Vinp inp 0 pulse({trip_lower - 0.1} {trip_upper + 0.1} 100n 1n 1n 2u 10u)
Xdut inp inn out vdd 0 comparator
Cload out 0 0.1p

.control
tran 0.1n 4.102u 0 1n
let tran_half = v(vdd)[0] / 2

* Count the crossings of half supply, two for a clean pulse
let tran_points = length(v(out))
let tran_above = v(out) gt tran_half
let tran_changes = abs(tran_above[1,tran_points - 1] - tran_above[0,tran_points - 2])
let out_crossings = floor(mean(tran_changes) * (tran_points - 1) + 0.5)
let out_start_high = tran_above[0]

* Time each edge from INP at its trip to OUT at half supply
meas tran inp_rise when v(inp)=$&tran_upper rise=1
meas tran out_rise when v(out)=$&tran_half rise=1
meas tran inp_fall when v(inp)=$&tran_lower fall=1
meas tran out_fall when v(out)=$&tran_half fall=1
meas tran out_high find v(out) at=2.1u
meas tran out_low find v(out) at=4.1u
let delay_rise_ns = (out_rise - inp_rise) * 1e9
let delay_fall_ns = (out_fall - inp_fall) * 1e9
let voh_drop_v = v(vdd)[0] - out_high
let vol_v = out_low
print out_crossings out_start_high delay_rise_ns delay_fall_ns voh_drop_v vol_v
.endc
.end
