* Brown-out flag through the start-up

* Include this file after the transient. Before it, the including deck sets ramp_end, the end of the
* supply ramp in seconds. The flag must be high from VIN = 1.0 V until the ramp releases it, and
* low from within 100 us of the ramp's end to the end of the run.

.control
* read the inputs
* A missing input leaves the defaults below, and the checks print no figure.
let flag_faults = 0
let flag_ramp_end = -1
let flag_ramp_end = ramp_end
if flag_ramp_end lt 0
  echo "Error: the flag checks have no ramp_end"
  let flag_faults = flag_faults + 1
end
let flag_level = -1 + 0 * time
let flag_level = v(BOD)
if vecmax(flag_level) lt 0
  echo "Error: the flag checks find no BOD"
  let flag_faults = flag_faults + 1
end
let flag_run_end = time[length(time) - 1]
let flag_high = flag_level - 0.9 * v(VIN)
let flag_low = flag_level - 0.1 * v(VIN)
meas tran flag_start when v(VIN)=1.0 rise=1

* first fall from the high level after VIN reaches 1.0 V
* A flag that is not high at 1.0 V leaves its high level there.
meas tran flag_high_start find flag_high at=flag_start
let flag_leave = flag_run_end
meas tran flag_leave when flag_high=0 fall=1 from=flag_start
if flag_high_start lt 0
  let flag_leave = flag_start
end
meas tran flag_leave_v find v(VIN) at=flag_leave

* last fall to the low level, or the run's end for a flag that ends above it
meas tran flag_low_end find flag_low at=flag_run_end
let flag_clear = flag_start
meas tran flag_clear when flag_low=0 fall=last from=flag_start
if flag_low_end gt 0
  let flag_clear = flag_run_end
end

let bod_high_until_v = flag_leave_v
let bod_clear_us = (flag_clear - flag_ramp_end) * 1e6
if flag_faults eq 0
  echo "bod_high_until_v = $&bod_high_until_v"
  echo "bod_clear_us = $&bod_clear_us"
end
.endc
