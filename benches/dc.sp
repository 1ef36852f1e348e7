* Hysteresis window of the comparator at INN = vcm
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vinn inn 0 {vcm}
Xdut inp inn out vdd 0 comparator

* Allow more Newton steps at the operating point and at each sweep point. The point after
* a trip otherwise falls back to a short transient, which can leave a node unsettled. One
* mismatch sample at tt, -40 C, 3.3 V on the extracted netlist of the first whole layout
* needed more than 1000 steps at its operating point.
.option itl1=5000 itl2=2000

* Find each trip in 2 mV steps over INN +- 200 mV, then in 0.1 mV steps within 2 mV of it
.control
let trip_span = 0.2
let trip_step = 2m
let trip_far = 10m
let trip_zone = 1m
let trip_resolution = 0.1m
.endc
.include trips.inc

.control
let width_mv = (trip_upper - trip_lower) * 1000
let centre_mv = ((trip_upper + trip_lower) / 2 - trip_centre) * 1000
print width_mv centre_mv
.endc
.end
