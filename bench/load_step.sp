* Load steps of the retention LDO

.include ../netlist/ldo_top.sp
.include ldo_load.sp
.include trim_code.sp

.param vdd=1.8

vin VIN 0 {vdd}
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p

* 1 to 50 uA at 200 us, back at 400 us, 100 ns edges
iload 0 IREF pwl(0 1u 200u 1u 200.1u 50u 400u 50u 400.1u 1u)
xload VOUT 0 IREF ldo_load

xdut VIN 0 VREF VOUT 0 0 CMP T0 T1 T2 T3 T4 T5 BOD ldo_top

.control
* The operating point is found by a 1 ms transient from a zero state (optran): Newton from a zero
* guess can drive a res_xhigh_po segment out of the kit model's range ("out of range for sqrt").
optran 0 0 0 1u 1m 0
save v(VOUT)
* Steps of at most 100 ns: against 20 ns (the print step, which ngspice takes as the longest step
* when none is given) the excursion at ss_1v50_0C moved by 0.06 mV and the settling by 2 ns, in a
* fifth of the time.
tran 20n 600u 0 100n

* settled levels around each step
meas tran v_light avg v(VOUT) from=180u to=200u
meas tran v_heavy avg v(VOUT) from=380u to=400u
meas tran v_end avg v(VOUT) from=580u to=600u

* rising load: excursion from the light level, settling to the heavy one
let dev_up = abs(v(VOUT) - v_light)
let err_up = abs(v(VOUT) - v_heavy)
meas tran exc_up max dev_up from=200u to=400u
meas tran t_up when err_up=0.01 cross=last from=200u to=400u

* falling load
let dev_down = abs(v(VOUT) - v_heavy)
let err_down = abs(v(VOUT) - v_end)
meas tran exc_down max dev_down from=400u to=600u
meas tran t_down when err_down=0.01 cross=last from=400u to=600u

let excursion_mv = 1000 * exc_up
if exc_down > exc_up
  let excursion_mv = 1000 * exc_down
end
let settle_us = (t_up - 200.1u) * 1e6
if t_down - 400.1u > t_up - 200.1u
  let settle_us = (t_down - 400.1u) * 1e6
end
echo "excursion_mv = $&excursion_mv"
echo "settle_us = $&settle_us"
.endc
