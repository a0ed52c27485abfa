* Search checks on the logic as transistors

* Include this file after the transient. Before it, the including deck sets tclk and trelease in seconds,
* first_decision and done_edge in rising CLK edges after the release, and window_rise and window_fall, the
* fine-step windows' start and end after the start of a CLK ramp. The checks read each edge at the start of
* its rising ramp, before the clock buffer trips.

.control
* read the sequence
* A missing input leaves the defaults below, so the run is voided instead of passing.
let check_faults = 0
let check_period = 0
let check_period = tclk
let check_release = -1
let check_release = trelease
let check_first = 0
let check_first = first_decision
let check_last = 0
let check_last = done_edge
let check_rise = 0 * vector(2)
let check_rise = window_rise
let check_fall = 0 * vector(2)
let check_fall = window_fall
if (check_period le 0) | (check_release lt 0) | (check_first lt 1) | (check_last lt check_first)
  echo "Error: the search checks have no valid sequence (tclk, trelease, first_decision, done_edge)"
  let check_faults = check_faults + 1
  let check_period = 1
  let check_first = 1
  let check_last = 0
end
if (check_rise[1] le check_rise[0]) | (check_fall[1] le check_fall[0])
  echo "Error: the search checks have no fine-step windows (window_rise, window_fall)"
  let check_faults = check_faults + 1
end
let release_edge = floor(check_release / check_period)
let search_bits = check_last - check_first + 1
let run_end = time[length(time) - 1]

* check the logic outputs at each sampling edge
let mid_levels = 0
let edge = 1
while edge le check_last
  let edge_time = (release_edge + edge) * check_period
  let edge_us = edge_time * 1e6
  let vin_edge = 0
  meas tran vin_edge find v(VIN) at=$&edge_time
  if vin_edge le 0
    echo "Error: no VIN at the sampling edge at $&edge_us us"
    let check_faults = check_faults + 1
    let vin_edge = 1
  end
  foreach output T0 T1 T2 T3 T4 T5 CAL PRESET DONE
    let output_level = 1e30
    meas tran output_level find v($output) at=$&edge_time
    let output_fraction = output_level / vin_edge
    if output_level gt 1e29
      echo "Error: no level of $output at the sampling edge at $&edge_us us"
      let check_faults = check_faults + 1
    else
      if (output_fraction gt 0.2) & (output_fraction lt 0.8)
        echo "Error: $output is at $&output_fraction of VIN at the sampling edge at $&edge_us us"
        let mid_levels = mid_levels + 1
      end
    end
  end
  let edge = edge + 1
end
echo "logic outputs between 20% and 80% of VIN at a sampling edge: $&mid_levels"

* check that the clock buffer trips inside the fine-step windows
* The logic settles within 4 ns of the trip, and the clock buffer's own edge starts about 1 ns before it.
let rise_earliest = 1
let rise_latest = -1
let fall_earliest = 1
let fall_latest = -1
let ramp = 2 * release_edge + 1
while ramp le 2 * (release_edge + check_last) + 1
  let ramp_start = ramp * check_period / 2
  let ramp_end = ramp_start + check_period / 2
  let ramp_us = ramp_start * 1e6
  let vin_ramp = 0
  meas tran vin_ramp find v(VIN) at=$&ramp_start
  let clock_half = 0.5 * vin_ramp
  let clock_trip = -1
  meas tran clock_trip when v(xlogic.clki)=$&clock_half cross=1 from=$&ramp_start to=$&ramp_end
  let trip_delay = clock_trip - ramp_start
  let trip_window = check_rise
  if ramp % 2
    let trip_window = check_fall
  end
  if clock_trip lt 0
    echo "Error: no trip of the clock buffer after the CLK ramp at $&ramp_us us"
    let check_faults = check_faults + 1
  else
    if (trip_delay lt trip_window[0] + 2n) | (trip_delay gt trip_window[1] - 4n)
      let trip_ns = trip_delay * 1e9
      echo "Error: the clock buffer trips $&trip_ns ns into the CLK ramp at $&ramp_us us, outside its fine-step window"
    end
    if ramp % 2
      let fall_earliest = min(fall_earliest, trip_delay)
      let fall_latest = max(fall_latest, trip_delay)
    else
      let rise_earliest = min(rise_earliest, trip_delay)
      let rise_latest = max(rise_latest, trip_delay)
    end
  end
  let ramp = ramp + 1
end
let rise_earliest = rise_earliest * 1e9
let rise_latest = rise_latest * 1e9
let fall_earliest = fall_earliest * 1e9
let fall_latest = fall_latest * 1e9
echo "clock buffer trip after the ramp starts: $&rise_earliest ns to $&rise_latest ns rising, $&fall_earliest ns to $&fall_latest ns falling"

* average the logic's supply current over each clock phase after the release
* The first phase runs from the release to the next falling edge, the last one to the end of the run.
let phase_start = check_release
let phase_end = (release_edge + 0.5) * check_period
let phase_worst = -1e30
let phase_worst_start = 0
let phase_count = 0
while phase_start lt run_end
  if phase_end gt run_end
    let phase_end = run_end
  end
  let phase_current = 1e30
  meas tran phase_current avg i(v.xlogic.vmeter) from=$&phase_start to=$&phase_end
  if phase_current gt 1e29
    let phase_us = phase_start * 1e6
    echo "Error: no supply current of the logic over the phase from $&phase_us us"
    let check_faults = check_faults + 1
  else
    if phase_current gt phase_worst
      let phase_worst = phase_current
      let phase_worst_start = phase_start
    end
  end
  let phase_count = phase_count + 1
  let phase_start = phase_end
  let phase_end = phase_end + 0.5 * check_period
end
let phase_worst_na = phase_worst * 1e9
let phase_worst_us = phase_worst_start * 1e6
echo "largest supply current of the logic over a clock phase after the release: $&phase_worst_na nA, from $&phase_worst_us us ($&phase_count phases)"
if phase_count lt 1
  echo "Error: no clock phase after the release lies inside the run"
  let check_faults = check_faults + 1
end
if phase_worst gt 1u
  echo "Error: the logic draws $&phase_worst_na nA on average over the clock phase from $&phase_worst_us us"
end

* form the code that a correct search keeps
* Bit k is decided on decision edge search_bits - 1 - k, and kept when CMP is low just before it.
let kept_code = 0
let weight = 1
let bit = 0
while bit lt search_bits
  let edge_time = (release_edge + check_last - bit) * check_period
  let edge_us = edge_time * 1e6
  let vin_edge = 0
  meas tran vin_edge find v(VIN) at=$&edge_time
  let cmp_level = 1e30
  meas tran cmp_level find v(CMP) at=$&edge_time
  if (cmp_level gt 1e29) | (vin_edge le 0)
    echo "Error: no CMP or VIN level before the decision edge at $&edge_us us"
    let check_faults = check_faults + 1
  end
  let kept_code = kept_code + weight * (cmp_level lt 0.5 * vin_edge)
  let weight = 2 * weight
  let bit = bit + 1
end

* read the final code from the drivers
let last_point = length(time) - 1
let vin_final = 0
let vin_final = v(VIN)[last_point]
let final_code = 0
let weight = 1
let bit = 0
while bit lt search_bits
  let trim_level = 1e30
  let trim_level = v(T$&bit)[last_point]
  if (trim_level gt 1e29) | (vin_final le 0)
    echo "Error: no level of T$&bit at the end of the run"
    let check_faults = check_faults + 1
  end
  let final_code = final_code + weight * (trim_level gt 0.5 * vin_final)
  let weight = 2 * weight
  let bit = bit + 1
end
echo "code that a correct search keeps: $&kept_code, final code: $&final_code"

* report
if check_faults gt 0
  echo "Error: $&check_faults inputs of the search checks are missing, so search_code_error is not given"
else
  let search_code_error = abs(final_code - kept_code)
  echo "search_code_error = $&search_code_error"
end
.endc
