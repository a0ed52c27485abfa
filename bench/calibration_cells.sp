* Calibration and start-up with the logic as kit cells in transistors

.include ../netlist/ldo_top.sp
.include ../netlist/ldo_logic_cells.sp
.include ldo_load.sp

* breakpoint carrier, loads nothing
vsteps STEPS 0 pwl(0 0 1 0)
rsteps STEPS 0 1k

.control
* search sequence, in rising CLK edges after the release
let first_decision = 6
let done_edge = 11

* read the clock and the release from the core's sources
let clock_pulse = @vclk[pulse]
let tclk = clock_pulse[6]
let reset_pwl = @vrst[pwl]
let trelease = reset_pwl[2]

* resolve the logic's edges
* Without breakpoints ngspice crosses each 100 ns CLK ramp in one step of about 20 ns, and solves the clock,
* a flop's output and the next flop's input together. A breakpoint every window_step keeps every step below
* about half of it, from the falling edge after the release to the one after DONE. The windows hold the
* clock buffer's trip, 45 ns to 50 ns into a rising ramp and 55 ns to 63 ns into a falling one, and the 4 ns
* that the logic takes to settle after it, with about 3 ns to spare.
compose window_rise values 40n 58n
compose window_fall values 50n 70n
let window_step = 0.5n
let release_edge = floor(trelease / tclk)
let first_ramp = 2 * release_edge + 1
let last_ramp = 2 * (release_edge + done_edge) + 1
let window_points = floor((window_rise[1] - window_rise[0]) / window_step) + floor((window_fall[1] - window_fall[0]) / window_step) + 2
let breaks = 0 * vector(2 * window_points * (last_ramp - first_ramp + 2) + 2)
let break_count = 1
let ramp = first_ramp
while ramp le last_ramp
  let window_open = ramp * tclk / 2 + window_rise[0]
  let window_close = ramp * tclk / 2 + window_rise[1]
  if ramp % 2
    let window_open = ramp * tclk / 2 + window_fall[0]
    let window_close = ramp * tclk / 2 + window_fall[1]
  end
  let break_time = window_open
  while break_time le window_close + window_step / 4
    let breaks[2 * break_count] = break_time
    let break_count = break_count + 1
    let break_time = break_time + window_step
  end
  let ramp = ramp + 1
end
let breaks = breaks[0, 2 * break_count - 1]
alter @vsteps[pwl] = breaks
let break_count = break_count - 1
echo "fine-step windows: $&break_count breakpoints, $&window_step s apart"

* start from a transient operating point
* A Newton step from VIN = 0 can take the divider's res_xhigh_po expression to the square root of a
* negative number, and the error line voids the run. With VIN at 0, 100 us of transient settles every node.
optran 0 0 0 1u 100u 0

* nodes of the search checks
save v(CMP) v(PRESET) v(xlogic.clki)
.endc

.include calibration_core.sp
.include calibration_cells_checks.sp

.control
* run time
rusage time trantime tranpoints accept rejected
.endc
