* Trim sweep of the error amplifier

.include ../netlist/ldo_top.sp
.include ldo_load.sp

.param vdd=1.8
.param tcode=80u
.param tedge=100n
.csparam tcode={tcode}

vin VIN 0 {vdd}
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
iload 0 IREF 50u
xload VOUT 0 IREF ldo_load

* Count the trim code up from 0, one code every tcode
vb0 B0 0 pulse(0 {vdd} {tcode} {tedge} {tedge} {tcode - tedge} {2*tcode})
vb1 B1 0 pulse(0 {vdd} {2*tcode} {tedge} {tedge} {2*tcode - tedge} {4*tcode})
vb2 B2 0 pulse(0 {vdd} {4*tcode} {tedge} {tedge} {4*tcode - tedge} {8*tcode})
vb3 B3 0 pulse(0 {vdd} {8*tcode} {tedge} {tedge} {8*tcode - tedge} {16*tcode})
vb4 B4 0 pulse(0 {vdd} {16*tcode} {tedge} {tedge} {16*tcode - tedge} {32*tcode})
vb5 B5 0 pulse(0 {vdd} {32*tcode} {tedge} {tedge} {32*tcode - tedge} {64*tcode})
rb0 B0 T0 1k
rb1 B1 T1 1k
rb2 B2 T2 1k
rb3 B3 T3 1k
rb4 B4 T4 1k
rb5 B5 T5 1k

* closed loop, calibration switches released
xdut VIN 0 VREF VOUT 0 0 CMP T0 T1 T2 T3 T4 T5 BOD ldo_top

.control
save v(VREF) v(xdut.inn)

* Find the operating point at code 0 by a 1 ms transient from a zero state, as the offset bench does.
optran 0 0 0 1u 1m 0
let tstop = 64 * tcode
tran 200n $&tstop

* Average the offset over the settled last 20 us of each code
let offset = v(xdut.inn) - v(VREF)
let average = vector(64)
let code = 0
while code < 64
  let t1 = (code + 1) * tcode - 20u
  let t2 = (code + 1) * tcode - 0.1u
  meas tran code_offset avg offset from=$&t1 to=$&t2
  let average[code] = code_offset
  let code = code + 1
end

* Print each step, positive when the higher code lowers the output
let code = 0
while code < 63
  let step_mv = 1000 * (average[code] - average[code + 1])
  echo "step_mv = $&step_mv"
  let code = code + 1
end
let offset_low_mv = 1000 * average[0]
let offset_high_mv = 1000 * average[63]
echo "offset_code0_mv = $&offset_low_mv"
echo "offset_code63_mv = $&offset_high_mv"
.endc
