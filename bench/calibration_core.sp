* Calibration and start-up, sources, instances and measures
* The including deck gives ldo_top, the load and one view of ldo_logic.

.param vdd=1.8
.param vfar={vdd < 1.725 ? 1.95 : 1.5}
.param tclk=30.517578u
.param trelease={2*tclk + 0.3u}
.param istartup=50u

* supply: 50 us ramp, moved to the far end of its range at 850 us
vin VIN 0 pwl(0 0 50u {vdd} 850u {vdd} 860u {vfar})

* reference through its output impedance
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p

* 32.768 kHz clock, 100 ns edges
vclk CLK0 0 pulse(0 {vdd} 0 100n 100n {tclk/2 - 100n} {tclk})
rclk CLK0 CLK 1k

* reset released just after a clock rising edge
vrst RST0 0 pwl(0 0 {trelease} 0 {trelease + 100n} {vdd})
rrst RST0 RST_N 1k

* load: istartup through start-up, 1 uA from 650 us
iload 0 IREF pwl(0 {istartup} 650u {istartup} 650.1u 1u)
xload VOUT 0 IREF ldo_load

xdut VIN 0 VREF VOUT CAL PRESET CMP T0 T1 T2 T3 T4 T5 BOD ldo_top

xlogic VIN 0 CLK RST_N CMP T0 T1 T2 T3 T4 T5 CAL PRESET DONE ldo_logic

* processor input on BOD
xbodin BOD 0 0 VIN VIN BODIN sky130_fd_sc_hd__inv_1

* Solve the t = 0 point by gmin stepping alone. With VIN at 0 V, the plain Newton solve from a zero guess
* drove a divider segment out of the kit model's range ("out of range for sqrt") and voided the run.
.option noopiter

.control
save v(VIN) v(VOUT) v(VREF) v(xdut.inn) i(vin) i(v.xload.vmeter) i(v.xlogic.vmeter) v(CAL) v(DONE) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5) v(xlogic.unknown) v(BOD)
* Steps of at most 200 ns; ngspice takes the print step as the longest step when none is given.
* Against 100 ns, ss_1v50_0C sample 1 ended on the same code (34) and within 1.1 uV in output error
* and 0.04 uV in residual offset, in about two thirds of the time. At 300 ns and 500 ns its decision
* at trial code 34 turned and it ended on code 32.
tran 100n 1000u 0 200n

* start-up: last entry into the 15 mV band before the load step
let err = abs(v(VOUT) - 1.2)
meas tran t_band when err=0.015 cross=last from=50u to=650u

* error windows: 50 uA, 1 uA, 1 uA at the far supply
meas tran err_heavy max err from=600u to=650u
meas tran err_light max err from=750u to=850u
meas tran err_far max err from=950u to=1000u

* residual input offset in closed loop
let vin_diff = v(xdut.inn) - v(VREF)
meas tran os_heavy avg vin_diff from=600u to=650u
meas tran os_light avg vin_diff from=750u to=850u

* idle supply current less the load
meas tran i_supply avg i(vin) from=750u to=850u
meas tran i_load avg i(v.xload.vmeter) from=750u to=850u
meas tran i_logic avg i(v.xlogic.vmeter) from=750u to=850u

* overshoot after the hand-over: highest VOUT from CAL falling to the load step
* A search that never ends leaves CAL high, so the fall must be found inside the window, or the run is void.
let cal_over_half = v(CAL) - 0.5 * v(VIN)
meas tran t_cal_fall when cal_over_half=0 fall=last from=60u to=650u
if t_cal_fall lt 60u or t_cal_fall gt 640u
  echo "Error: CAL does not fall between 60 us and 640 us, so the overshoot has no window"
end
meas tran vout_peak max v(VOUT) from=$&t_cal_fall to=650u
let overshoot_mv = 1000 * (vout_peak - 1.2)

let startup_us = (t_band - 50u) * 1e6
let vout_error_mv = 1000 * max(max(err_heavy, err_light), err_far)
let offset_residual_mv = 1000 * max(abs(os_heavy), abs(os_light))
let iq_ua = (-i_supply - i_load) * 1e6
echo "vout_error_mv = $&vout_error_mv"
echo "offset_residual_mv = $&offset_residual_mv"
echo "iq_ua = $&iq_ua"
echo "startup_us = $&startup_us"
echo "overshoot_mv = $&overshoot_mv"
let logic_na = i_logic * 1e9
echo "supply current of ldo_logic, included in iq_ua: $&logic_na nA"

* final trim code, read from the drivers of the DAC switches
meas tran b0 find v(T0) at=1000u
meas tran b1 find v(T1) at=1000u
meas tran b2 find v(T2) at=1000u
meas tran b3 find v(T3) at=1000u
meas tran b4 find v(T4) at=1000u
meas tran b5 find v(T5) at=1000u
meas tran vin_end find v(VIN) at=1000u
let vhalf = 0.5 * vin_end
let code = (b0 gt vhalf) + 2 * (b1 gt vhalf) + 4 * (b2 gt vhalf) + 8 * (b3 gt vhalf) + 16 * (b4 gt vhalf) + 32 * (b5 gt vhalf)
echo "final trim code: $&code"

* unknown TRIM or CAL bits once VIN is up; any one voids the run
meas tran unknown_max max v(xlogic.unknown) from=50u to=1000u
let unknown_bits = floor(unknown_max + 0.5)
echo "unknown TRIM or CAL bits after the ramp: $&unknown_bits"
if unknown_bits gt 0
  echo "Error: $&unknown_bits TRIM or CAL bits unknown after the ramp"
end

* check that the logic finished
* A search that never ended leaves DONE low, and so does a co-simulation image that failed to load,
* which only warns. A flop that missed its edge can leave CAL high, and a bit driven from both sides
* sits between the rails. Each one voids the run.
meas tran done_end find v(DONE) at=1000u
meas tran cal_end find v(CAL) at=1000u
let done_high = done_end gt vhalf
echo "DONE at the end of the run: $&done_high"
if done_high eq 0
  echo "Error: DONE is low at the end of the run, so the calibration logic did not finish"
end
if cal_end gt vhalf
  echo "Error: CAL is still high at the end of the run, so the loop never closed"
end
let levels = vector(7)
let levels[0] = b0
let levels[1] = b1
let levels[2] = b2
let levels[3] = b3
let levels[4] = b4
let levels[5] = b5
let levels[6] = cal_end
let off_rail = vecmax(min(levels, vin_end - levels)) / vin_end
echo "largest TRIM or CAL level off its rail, fraction of VIN: $&off_rail"
if off_rail gt 0.1
  echo "Error: a TRIM or CAL bit ends more than 10% of VIN from its rail"
end

* end of the supply ramp, for the flag's checks
let supply_pwl = @vin[pwl]
let ramp_end = supply_pwl[2]
.endc

.include brownout_startup.sp
