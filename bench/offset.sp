* Untrimmed offset and trim step of the retention LDO

.include ../netlist/ldo_top.sp
.include ldo_load.sp
.include trim_code.sp

.param vdd=1.8

vin VIN 0 {vdd}
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
iload 0 IREF 50u
xload VOUT 0 IREF ldo_load

* closed loop, calibration switches released
xdut VIN 0 VREF VOUT 0 0 CMP T0 T1 T2 T3 T4 T5 BOD ldo_top

.control
* Each operating point is found by a 1 ms transient from a zero state (optran). Newton from a zero
* guess, gmin stepping and source stepping each drove a res_xhigh_po segment out of the kit model's
* range in some mismatch samples ("out of range for sqrt").
save v(VREF) v(xdut.inn)

* code 32
optran 0 0 0 1u 1m 0
op
let offset = v(xdut.inn) - v(VREF)
set os32 = $&offset

* code 33
alterparam b0=1
reset
optran 0 0 0 1u 1m 0
op
let offset = v(xdut.inn) - v(VREF)
set os33 = $&offset

* code 31
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=0
reset
optran 0 0 0 1u 1m 0
op
let offset = v(xdut.inn) - v(VREF)
set os31 = $&offset

let untrimmed_mv = 1000 * $os32
let dac_step_mv = 1000 * ($os32 - $os33)
let msb_step_mv = 1000 * ($os31 - $os32)
echo "untrimmed_mv = $&untrimmed_mv"
echo "dac_step_mv = $&dac_step_mv"
echo "msb_step_mv = $&msb_step_mv"
.endc
