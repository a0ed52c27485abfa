* Loop gain of the retention LDO

.include ../netlist/ldo_bias.sp
.include ../netlist/ldo_erramp.sp
.include ../netlist/ldo_calsw.sp
.include ../netlist/ldo_sense.sp
.include ../netlist/ldo_pass.sp
.include ../netlist/ldo_divider.sp
.include ldo_load.sp
.include trim_code.sp

.param vdd=1.8
.param iload=1u

vin VIN 0 {vdd}
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p
iload 0 IREF {iload}
xload VOUT 0 IREF ldo_load

* regulator, calibration switches released
xbias VIN 0 NBIAS PBIAS ldo_bias
xamp VIN 0 NBIAS PBIAS VREF INN OUT T0 T1 T2 T3 T4 T5 EQ ldo_erramp
xsw VIN 0 0 VREF FB INN OUT GATE SENSE ldo_calsw
xsense VIN 0 0 0 SENSE CMP EQ ldo_sense
xpass VIN 0 GATE VOUT ldo_pass
xdiv DIVIDER_IN 0 FB ldo_divider

* series injection at the divider input
* The loop stays closed at DC, so its operating point comes from a transient. The divider input
* (about 1 pF and 63 MOhm) is far above the follower's source impedance that drives it, so the
* voltage ratio alone gives the loop gain.
vinject DIVIDER_IN VOUT dc 0 ac 1

.control
* Each operating point is found by a 1 ms transient from a zero state (optran): Newton from a zero
* guess, or from the last code's solution, can drive a res_xhigh_po segment out of the kit model's
* range ("out of range for sqrt"). The AC run does not reuse an earlier solution, so each code takes
* one such transient.
save v(DIVIDER_IN) v(VOUT)
foreach code 32 0 63
  foreach k 0 1 2 3 4 5
    let bit = floor($code / 2^$k) - 2 * floor($code / 2^($k + 1))
    let level = bit * @vin[dc]
    alter vt$k dc = $&level
  end
  optran 0 0 0 1u 1m 0
  ac dec 20 1 100meg
  let gain = -v(VOUT) / v(DIVIDER_IN)
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=f_unity
  let pm_deg = 180 + phase_unity
  echo "trim code $code"
  echo "pm_deg = $&pm_deg"
  destroy all
end
.endc
