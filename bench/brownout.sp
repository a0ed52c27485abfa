* Output of the retention LDO as VIN falls

.include ../netlist/ldo_top.sp
.include ldo_load.sp

.param vdd=1.8

* supply sweep
* VIN falls at 2 mV/us from the corner's supply to 1.1 V, where VOUT is more than 50 mV below its level.
* VOUT follows VIN without hysteresis, and at 1 uA the load discharges the 100 pF at 10 mV/us, faster
* than VIN falls.
.param fall_rate=2e3 hold=20u vlow=1.1
.param t_low={hold + (vdd - vlow) / fall_rate}
vin VIN 0 dc {vdd} pwl(0 {vdd} {hold} {vdd} {t_low} {vlow} {t_low + hold} {vlow})

vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p
iload 0 IREF 1u
xload VOUT 0 IREF ldo_load

* regulator in closed loop at code 32, the logic's outputs on its own supply
vtrim T5 VIN 0
xdut VIN 0 VREF VOUT 0 0 CMP 0 0 0 0 0 T5 BOD ldo_top

* processor input on BOD
xbodin BOD 0 0 VIN VIN BODIN sky130_fd_sc_hd__inv_1

.control
* One slow transient a load, each from an operating point found by a transient (optran) in 5 us steps.
* Steps of 10 us gave the same figures as 1 us steps within 2 uV, but with the pass device and divider
* drawn they took the pass device's resistor out of the kit model's range at ss_1v50_0C sample 4. The flag's
* thresholds come from its own static sweeps, since a .dc sweep of the whole regulator does not converge:
* each point falls back to a whole operating-point search, which takes seconds and can take a
* res_xhigh_po expression out of the kit model's range.
let supply_pwl = @vin[pwl]
let stop = supply_pwl[length(supply_pwl) - 2]
set wr_singlescale
set wr_vecnames
save v(VIN) v(VOUT) v(BOD)
foreach load 1u 50u
  alter iload dc = $load
  optran 0 0 0 5u 1m 0
  tran 1u $&stop 0 5u
  wrdata supply_{$load}.txt v(VIN) v(VOUT) v(BOD)
  destroy all
end
.endc
