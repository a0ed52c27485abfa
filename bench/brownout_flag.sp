* Brown-out flag thresholds, static

.include ../netlist/ldo_bias.sp
.include ../netlist/ldo_brownout.sp

.param vdd=1.8

vin VIN 0 {vdd}
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p

* bias and flag as ldo_top joins them
xbias VIN 0 NBIAS PBIAS ldo_bias
xbod VIN 0 NBIAS PBIAS VREF BOD ldo_brownout

* processor input on BOD
xbodin BOD 0 0 VIN VIN BODIN sky130_fd_sc_hd__inv_1

* flag held low, then at VIN
* With signoff's HSPICE compatibility ngspice solves every .dc point afresh, so a sweep with the flag's
* own feedback closed lands on either side of the hysteresis. Holding BOD, which also drives the
* hysteresis switch, gives every point one solution, and the threshold each way is where FLAGB, the
* output inverter's input, crosses VIN/2: there the held state stops being stable.
.param flag_high=0
eflag FLAG 0 VIN 0 {flag_high}
vflag FLAG BOD 0

.control
* Sweep VIN down from the corner's supply to 1.1 V with the flag held low, and up to the top of the
* supply range with it held high, in 1 mV steps from 1.33 V to 1.5 V, where the 3-sigma spread lies, and
* 10 mV steps outside.
let top = @vin[dc]
let window_top = 1.5
if top lt window_top + 0.01
  let window_top = top - 0.01
end
set top = $&top
set window_top = $&window_top
set wr_singlescale
set wr_vecnames
save v(VIN) v(xbod.flagb)
dc vin $top $window_top -10m
wrdata flag_falling1.txt v(VIN) v(xbod.flagb)
dc vin $window_top 1.33 -1m
wrdata flag_falling2.txt v(VIN) v(xbod.flagb)
dc vin 1.33 1.1 -10m
wrdata flag_falling3.txt v(VIN) v(xbod.flagb)
alterparam flag_high=1
reset
dc vin 1.1 1.33 10m
wrdata flag_rising1.txt v(VIN) v(xbod.flagb)
dc vin 1.33 1.5 1m
wrdata flag_rising2.txt v(VIN) v(xbod.flagb)
dc vin 1.5 1.95 10m
wrdata flag_rising3.txt v(VIN) v(xbod.flagb)
.endc
