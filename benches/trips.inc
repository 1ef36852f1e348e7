* Trip point search of INP
*
* A bench that includes this file names its nodes inp, out and vdd, has the parameter vcm, and
* sets these vectors in a control block above the include:
*   trip_span        INP is swept over vcm +- trip_span
*   trip_step        step of the coarse sweep, and of the approach to each zone
*   trip_far         largest step of a fine sweep far from the trips
*   trip_zone        half width of the last zone around each trip
*   trip_resolution  step inside the last zone; no fine sweep when it is not below trip_step
* The search leaves trip_upper and trip_lower, in volts, in the const plot. A crossing of half
* supply that is missing, doubled, on the wrong half of a sweep or outside its zone when the
* sweeps run out prints an Error line, which voids the run.
*
* Each sweep runs up from vcm - trip_span and back down. All sweeps run in one dc analysis, whose
* first point is an operating point found from scratch, below the window where the state is unique.
* The analysis pauses at the end of each sweep while the search lays out the next, which starts from
* the solution at the end of the one before. After the coarse sweep, each fine sweep steps through a
* zone around each trip, as wide as the step that found it and at least trip_zone, in a twentieth of
* its half width and at least trip_resolution, until that step is trip_resolution. INP is a
* piecewise-linear map of the swept index with eight segments, each with its own step and last
* index, held on sources so that the search alters them without a reset. A later sweep's map starts
* at its first index, with its start shifted back by that many steps of its first segment.
.csparam trip_centre = {vcm}
Vtrip_index trip_index 0 0
Vtrip_start trip_start 0 0
Vtrip_step1 trip_step1 0 0
Vtrip_step2 trip_step2 0 0
Vtrip_step3 trip_step3 0 0
Vtrip_step4 trip_step4 0 0
Vtrip_step5 trip_step5 0 0
Vtrip_step6 trip_step6 0 0
Vtrip_step7 trip_step7 0 0
Vtrip_step8 trip_step8 0 0
Vtrip_end1 trip_end1 0 0
Vtrip_end2 trip_end2 0 0
Vtrip_end3 trip_end3 0 0
Vtrip_end4 trip_end4 0 0
Vtrip_end5 trip_end5 0 0
Vtrip_end6 trip_end6 0 0
Vtrip_end7 trip_end7 0 0
Vtrip_end8 trip_end8 0 0
Btrip_inp inp 0 V = v(trip_start)
+ + v(trip_step1) * max(min(v(trip_index), v(trip_end1)), 0)
+ + v(trip_step2) * max(min(v(trip_index), v(trip_end2)) - v(trip_end1), 0)
+ + v(trip_step3) * max(min(v(trip_index), v(trip_end3)) - v(trip_end2), 0)
+ + v(trip_step4) * max(min(v(trip_index), v(trip_end4)) - v(trip_end3), 0)
+ + v(trip_step5) * max(min(v(trip_index), v(trip_end5)) - v(trip_end4), 0)
+ + v(trip_step6) * max(min(v(trip_index), v(trip_end6)) - v(trip_end5), 0)
+ + v(trip_step7) * max(min(v(trip_index), v(trip_end7)) - v(trip_end6), 0)
+ + v(trip_step8) * max(min(v(trip_index), v(trip_end8)) - v(trip_end7), 0)

.control
let trip_guard = 5
let trip_steps = vector(8) * 0
let trip_counts = vector(8) * 0

* Coarse sweep: up over the whole range and back down
let trip_last = floor(2 * trip_span / trip_step + 0.5)
let trip_steps[0] = trip_step
let trip_counts[0] = trip_last
let trip_steps[4] = 0 - trip_step
let trip_counts[4] = trip_last
let trip_pass = 0
let trip_found = 0
let trip_sweeps = 1
if trip_resolution lt trip_step
  let trip_sweeps = 6

  * Last index of the analysis, with room for the coarse sweep and five fine sweeps of at most
  * 40 zone points a side. The analysis pauses at the end of each sweep, before this index
  let trip_bound = trip_last + 5 * (2 * ceil(2 * trip_span / trip_far) + 4 * trip_guard + 81)
end
let trip_width = trip_step
let trip_fine = trip_step
let trip_first = 0
let trip_rises_before = 0
let trip_falls_before = 0
repeat $&trip_sweeps
  if trip_found eq 0
    * Load the map from the sweep's first index, run it and count the crossings on each half
    alter vtrip_start = trip_centre - trip_span - trip_steps[0] * trip_first
    let trip_end = 0
    foreach trip_segment 1 2 3 4 5 6 7 8
      let trip_end = trip_end + trip_counts[$trip_segment - 1]
      alter vtrip_step$trip_segment = trip_steps[$trip_segment - 1]
      alter vtrip_end$trip_segment = trip_first + trip_end
      if $trip_segment eq 4
        let trip_top = trip_end
      end
    end
    let trip_stop = trip_first + trip_end
    if trip_sweeps eq 1
      dc vtrip_index 0 $&trip_end 1
    else
      * Pause after the sweep's last point. ngspice sometimes reports such a pause as 'Too many
      * iterations without convergence'; the analysis resumes from it all the same
      let trip_break = trip_stop - 0.5
      stop when v(trip_index) > $&trip_break
      if trip_pass eq 0
        dc vtrip_index 0 $&trip_bound 1
      else
        resume
        setplot $trip_plot
      end
      delete all
    end
    let trip_length = length(v(out))
    if trip_length ne trip_stop + 1
      echo "Error: sweep $&trip_pass ended with $&trip_length points, not at index $&trip_stop"
    end

    let trip_level = mean(v(vdd)) / 2
    let trip_above = v(out)[trip_first,trip_stop] gt trip_level
    let trip_changes = abs(trip_above[1,trip_end] - trip_above[0,trip_end - 1])
    let trip_rises = floor(mean(trip_changes[0,trip_top - 1]) * trip_top + 0.5)
    let trip_falls = floor(mean(trip_changes[trip_top,trip_end - 1]) * (trip_end - trip_top) + 0.5)
    if trip_above[0] ne 0
      echo "Error: OUT is above half supply at the start of sweep $&trip_pass, below the window"
    end
    if trip_rises ne 1
      echo "Error: OUT crosses half supply $&trip_rises times on the way up in sweep $&trip_pass"
    end
    if trip_falls ne 1
      echo "Error: OUT crosses half supply $&trip_falls times on the way down in sweep $&trip_pass"
    end
    let trip_rise = trip_rises_before + 1
    let trip_fall = trip_falls_before + 1
    meas dc trip_up find v(inp) when v(out)=$&trip_level rise=$&trip_rise
    meas dc trip_down find v(inp) when v(out)=$&trip_level fall=$&trip_fall
    let trip_rises_before = trip_rises_before + trip_rises
    let trip_falls_before = trip_falls_before + trip_falls

    * Keep the trips in the const plot, which outlives the sweep's own plot
    set trip_plot = $curplot
    setplot const
    let trip_upper = {$trip_plot}.trip_up
    let trip_lower = {$trip_plot}.trip_down

    * Narrow the zone once both trips fall inside it, or centre it on them and sweep again
    let trip_inside = 1
    if trip_pass gt 0
      if abs(trip_upper - trip_target_upper) gt trip_width
        let trip_inside = 0
      end
      if abs(trip_lower - trip_target_lower) gt trip_width
        let trip_inside = 0
      end
    end
    if trip_inside eq 1
      if trip_fine le trip_resolution
        let trip_found = 1
      end
      let trip_width = trip_fine
      if trip_width lt trip_zone
        let trip_width = trip_zone
      end
      let trip_fine = trip_width / 20
      if trip_fine lt trip_resolution
        let trip_fine = trip_resolution
      end
    end
    let trip_target_upper = trip_upper
    let trip_target_lower = trip_lower
    let trip_pass = trip_pass + 1
    let trip_first = trip_stop + 1

    * Lay out the next fine sweep: far steps, approach, zone and guard steps, up and then down
    if trip_found eq 0 and trip_sweeps gt 1
      let trip_zone_points = floor(2 * trip_width / trip_fine + 0.5)
      let trip_approach = trip_guard * trip_step
      let trip_distance = trip_upper - trip_width - trip_approach - (trip_centre - trip_span)
      let trip_counts[0] = 0
      let trip_steps[0] = 0
      if trip_distance gt 0
        let trip_counts[0] = ceil(trip_distance / trip_far)
        let trip_steps[0] = trip_distance / trip_counts[0]
      end
      let trip_counts[1] = trip_guard
      let trip_steps[1] = (trip_upper - trip_width - (trip_centre - trip_span) - trip_steps[0] * trip_counts[0]) / trip_guard
      let trip_counts[2] = trip_zone_points
      let trip_steps[2] = trip_fine
      let trip_counts[3] = trip_guard
      let trip_steps[3] = trip_step
      let trip_summit = trip_upper + trip_width + trip_approach
      if trip_summit lt trip_lower + trip_width
        echo "Error: the lower trip $&trip_lower lies above the upper trip $&trip_upper"
      end
      let trip_distance = trip_summit - (trip_lower + trip_width + trip_approach)
      let trip_counts[4] = 0
      let trip_steps[4] = 0
      if trip_distance gt 0
        let trip_counts[4] = ceil(trip_distance / trip_far)
        let trip_steps[4] = 0 - trip_distance / trip_counts[4]
      end
      let trip_counts[5] = trip_guard
      let trip_steps[5] = (trip_lower + trip_width - trip_summit - trip_steps[4] * trip_counts[4]) / trip_guard
      let trip_counts[6] = trip_zone_points
      let trip_steps[6] = 0 - trip_fine
      let trip_counts[7] = trip_guard
      let trip_steps[7] = 0 - trip_step
    end
  end
end
if trip_sweeps gt 1 and trip_found eq 0
  echo "Error: a trip stays outside its zone after $&trip_pass sweeps"
end
.endc
