* Delay and output levels of the comparator at INN = vcm
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vinn inn 0 {vcm}
Xdut inp inn out vdd 0 comparator
Cload out 0 0.1p

* Allow more Newton steps. N8 carries almost no current while OUT is high, and the
* fallback after failed gmin and source stepping, a short transient, leaves it unsettled.
* The trip search's sweep points get more steps for the same reason
.option itl1=1000 itl2=2000

* Find each trip in one sweep of 1 mV steps over INN +- 200 mV
.control
let trip_span = 0.2
let trip_step = 1m
let trip_far = 10m
let trip_zone = 1m
let trip_resolution = 1m
.endc
.include trips.inc

.control
* Step INP across the window and back through the search's own map
setplot const
let step_overdrive = 0.1
let step_below = trip_lower - step_overdrive
let step_above = trip_upper + step_overdrive
if trip_upper lt trip_lower
  let step_below = trip_upper - step_overdrive
  let step_above = trip_lower + step_overdrive
  echo "Error: the upper trip $&trip_upper lies below the lower trip $&trip_lower"
end
alter vtrip_start = step_below
alter vtrip_step1 = step_above - step_below
alter vtrip_end1 = 1
foreach step_segment 2 3 4 5 6 7 8
  alter vtrip_step$step_segment = 0
  alter vtrip_end$step_segment = 1
end

* Rise at 100 ns and fall after it, each edge 1 ns and followed for 2 us
let step_edge = 1n
let step_rise = 100n
let step_fall = step_rise + step_edge + 2u
let step_stop = step_fall + step_edge + 2u
let step_risen = step_rise + step_edge
let step_fallen = step_fall + step_edge
alter @vtrip_index[pwl] = [ 0 0 $&step_rise 0 $&step_risen 1 $&step_fall 1 $&step_fallen 0 ]

* Limit the step to 1 ns, which keeps the delays within about 1 % of those at 0.2 ns
tran 0.5n $&step_stop 0 1n

* Count the crossings of half supply after each edge
let step_level = mean(v(vdd)) / 2
let step_above_level = v(out) gt step_level
let step_changes = abs(step_above_level[1,length(time) - 1] - step_above_level[0,length(time) - 2])
let step_after_rise = time[1,length(time) - 1] gt step_rise
let step_after_fall = time[1,length(time) - 1] gt step_fall
let step_points = length(step_changes)
let step_rises = floor(mean(step_changes * step_after_rise * (1 - step_after_fall)) * step_points + 0.5)
let step_falls = floor(mean(step_changes * step_after_fall) * step_points + 0.5)
if step_above_level[0] ne 0
  echo "Error: OUT is above half supply before the rising edge of INP"
end
if step_rises ne 1
  echo "Error: OUT crosses half supply $&step_rises times after the rising edge of INP"
end
if step_falls ne 1
  echo "Error: OUT crosses half supply $&step_falls times after the falling edge of INP"
end

* Read the delays and the settled levels at the end of each half
meas tran step_delay_rise trig v(inp) val=$&trip_upper rise=1 targ v(out) val=$&step_level rise=1
meas tran step_delay_fall trig v(inp) val=$&trip_lower fall=1 targ v(out) val=$&step_level fall=1
meas tran step_high find v(out) at=$&step_fall
meas tran step_low find v(out) at=$&step_stop
if step_high lt step_level
  echo "Error: OUT settles low after the rising edge of INP"
end
if step_low gt step_level
  echo "Error: OUT settles high after the falling edge of INP"
end

let delay_ns = step_delay_rise * 1e9
print delay_ns
let delay_ns = step_delay_fall * 1e9
print delay_ns
let voh_drop_v = mean(v(vdd)) - step_high
let vol_v = step_low
print voh_drop_v vol_v
.endc
.end
