* Amplifier as comparator near balance

.include ../netlist/ldo_bias.sp
.include ../netlist/ldo_erramp.sp
.include ../netlist/ldo_calsw.sp
.include ../netlist/ldo_sense.sp
.include ../netlist/ldo_pass.sp
.include ../netlist/ldo_divider.sp
.include ldo_load.sp

.param vdd=1.8
.param tclk=30.517578u

* input offset and trim code of clock cycles 0 to 3
.param va=0 vb=0 vc=0 vd=0
.param c0=32 c1=32 c2=32 c3=32
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* supply and calibration state
vin VIN 0 {vdd}
vcal CAL0 0 {vdd}
rcal CAL0 CAL 1k

* trim bits, changed 1 us into each preset
vt0 T0 0 pwl(0 {vdd*bit(c0, 0)} {tclk + 1u} {vdd*bit(c0, 0)} {tclk + 1.1u} {vdd*bit(c1, 0)} {2*tclk + 1u} {vdd*bit(c1, 0)}
+ {2*tclk + 1.1u} {vdd*bit(c2, 0)} {3*tclk + 1u} {vdd*bit(c2, 0)} {3*tclk + 1.1u} {vdd*bit(c3, 0)})
vt1 T1 0 pwl(0 {vdd*bit(c0, 1)} {tclk + 1u} {vdd*bit(c0, 1)} {tclk + 1.1u} {vdd*bit(c1, 1)} {2*tclk + 1u} {vdd*bit(c1, 1)}
+ {2*tclk + 1.1u} {vdd*bit(c2, 1)} {3*tclk + 1u} {vdd*bit(c2, 1)} {3*tclk + 1.1u} {vdd*bit(c3, 1)})
vt2 T2 0 pwl(0 {vdd*bit(c0, 2)} {tclk + 1u} {vdd*bit(c0, 2)} {tclk + 1.1u} {vdd*bit(c1, 2)} {2*tclk + 1u} {vdd*bit(c1, 2)}
+ {2*tclk + 1.1u} {vdd*bit(c2, 2)} {3*tclk + 1u} {vdd*bit(c2, 2)} {3*tclk + 1.1u} {vdd*bit(c3, 2)})
vt3 T3 0 pwl(0 {vdd*bit(c0, 3)} {tclk + 1u} {vdd*bit(c0, 3)} {tclk + 1.1u} {vdd*bit(c1, 3)} {2*tclk + 1u} {vdd*bit(c1, 3)}
+ {2*tclk + 1.1u} {vdd*bit(c2, 3)} {3*tclk + 1u} {vdd*bit(c2, 3)} {3*tclk + 1.1u} {vdd*bit(c3, 3)})
vt4 T4 0 pwl(0 {vdd*bit(c0, 4)} {tclk + 1u} {vdd*bit(c0, 4)} {tclk + 1.1u} {vdd*bit(c1, 4)} {2*tclk + 1u} {vdd*bit(c1, 4)}
+ {2*tclk + 1.1u} {vdd*bit(c2, 4)} {3*tclk + 1u} {vdd*bit(c2, 4)} {3*tclk + 1.1u} {vdd*bit(c3, 4)})
vt5 T5 0 pwl(0 {vdd*bit(c0, 5)} {tclk + 1u} {vdd*bit(c0, 5)} {tclk + 1.1u} {vdd*bit(c1, 5)} {2*tclk + 1u} {vdd*bit(c1, 5)}
+ {2*tclk + 1.1u} {vdd*bit(c2, 5)} {3*tclk + 1u} {vdd*bit(c2, 5)} {3*tclk + 1.1u} {vdd*bit(c3, 5)})

* preset in the first half of each cycle, 100 ns edges
vpreset PRESET0 0 pulse({vdd} 0 {tclk/2} 100n 100n {tclk/2 - 100n} {tclk})
rpreset PRESET0 PRESET 1k

* reference through its output impedance
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p

* input offset in series with INP, changed with the code
vos INP VREF pwl(0 {va} {tclk + 1u} {va} {tclk + 1.1u} {vb} {2*tclk + 1u} {vb} {2*tclk + 1.1u} {vc}
+ {3*tclk + 1u} {vc} {3*tclk + 1.1u} {vd})

iload 0 IREF 50u
xload VOUT 0 IREF ldo_load

* regulator as ldo_top joins it, with INP apart from REF
xbias VIN 0 NBIAS PBIAS ldo_bias
xamp VIN 0 NBIAS PBIAS INP INN OUT T0 T1 T2 T3 T4 T5 EQ ldo_erramp
xsw VIN 0 CAL VREF FB INN OUT GATE SENSE ldo_calsw
xsense VIN 0 CAL PRESET SENSE CMP EQ ldo_sense
xpass VIN 0 GATE VOUT ldo_pass
xdiv VOUT 0 FB ldo_divider

* starting guess for the bias string
* From a zero guess Newton can drive a res_xhigh_po segment out of the kit model's range.
.nodeset v(NBIAS)=0.4 v(xbias.rb1)={vdd - 1*(vdd - 0.4)/8} v(xbias.rb2)={vdd - 2*(vdd - 0.4)/8}
+ v(xbias.rb3)={vdd - 3*(vdd - 0.4)/8} v(xbias.rb4)={vdd - 4*(vdd - 0.4)/8} v(xbias.rb5)={vdd - 5*(vdd - 0.4)/8}
+ v(xbias.rb6)={vdd - 6*(vdd - 0.4)/8} v(xbias.rb7)={vdd - 7*(vdd - 0.4)/8}

.control
* Start each run from the settled operating point with PRESET high. Runs that started from the supply
* ramp put the balance 0.05 mV higher at ss_1v50_0C, in decisions 180 us to 300 us after the ramp
* began, since the amplifier was still settling.
save v(SENSE) v(CMP) v(VIN)

* search the balance at codes 32 and 33, two decisions each a run
set center32 = 0
set center33 = 0.45e-3
set half = 0.5e-3
set bracketed = 0
alterparam c2 = 33
alterparam c3 = 33
let iteration = 0
while iteration lt 8
  let iteration = iteration + 1
  let va = $center32 - $half
  let vb = $center32 + $half
  let vc = $center33 - $half
  let vd = $center33 + $half
  alterparam va = $&va
  alterparam vb = $&vb
  alterparam vc = $&vc
  alterparam vd = $&vd
  reset
  tran 50n 123u

  * excursions 15.26 us after PRESET falls
  meas tran trip0 find v(SENSE) at=15.259u
  meas tran end0 find v(SENSE) at=30.519u
  meas tran trip1 find v(SENSE) at=45.776u
  meas tran end1 find v(SENSE) at=61.036u
  meas tran trip2 find v(SENSE) at=76.294u
  meas tran end2 find v(SENSE) at=91.554u
  meas tran trip3 find v(SENSE) at=106.812u
  meas tran end3 find v(SENSE) at=122.072u
  let ea = end0 - trip0
  let eb = end1 - trip1
  let ec = end2 - trip2
  let ed = end3 - trip3
  echo "search run $&iteration: code 32 at $&va V gives $&ea V, at $&vb V $&eb V; code 33 at $&vc V gives $&ec V, at $&vd V $&ed V"

  * move each center to the interpolated zero, or two half-widths towards it
  let next32 = $center32 + 2 * $half
  if ea ge 0
    let next32 = $center32 - 2 * $half
  end
  if ea lt 0 and eb gt 0
    let next32 = va - (vb - va) * ea / (eb - ea)
  end
  let next33 = $center33 + 2 * $half
  if ec ge 0
    let next33 = $center33 - 2 * $half
  end
  if ec lt 0 and ed gt 0
    let next33 = vc - (vd - vc) * ec / (ed - ec)
  end
  set center32 = $&next32
  set center33 = $&next33

  * stop once a bracket of 0.02 mV or less holds both zeros, else narrow it fivefold
  if ea lt 0 and eb gt 0 and ec lt 0 and ed gt 0
    if $half le 0.02e-3
      set bracketed = 1
      break
    end
    let narrow = $half / 5
    set half = $&narrow
  end
end
if $bracketed eq 0
  echo "Error: no bracket of 0.02 mV around the balance after $&iteration search runs"
  quit 1
end

* decide 0.1 step above the balance, settled, and after a decision 16 steps the other way
let vup = $center32 + ($center33 - $center32) / 10
alterparam va = $&vup
alterparam vb = $&vup
alterparam vc = $&vup
alterparam vd = $&vup
alterparam c1 = 48
alterparam c2 = 32
alterparam c3 = 32
reset
tran 50n 92u
meas tran trip0 find v(SENSE) at=15.259u
meas tran end0 find v(SENSE) at=30.519u
meas tran cmp_up_v find v(CMP) at=30.519u
meas tran trip2 find v(SENSE) at=76.294u
meas tran end2 find v(SENSE) at=91.554u
meas tran cmp_up_after_v find v(CMP) at=91.554u
let sense_up_mv = 1000 * (end0 - trip0)
let sense_up_after_mv = 1000 * (end2 - trip2)
let trip_v = trip0
set sense_up_mv = $&sense_up_mv
set sense_up_after_mv = $&sense_up_after_mv
set cmp_up_v = $&cmp_up_v
set cmp_up_after_v = $&cmp_up_after_v
set trip_v = $&trip_v

* decide 0.1 step below the balance, settled, and after a decision 16 steps the other way
let vdown = $center32 - ($center33 - $center32) / 10
alterparam va = $&vdown
alterparam vb = $&vdown
alterparam vc = $&vdown
alterparam vd = $&vdown
alterparam c1 = 16
reset
tran 50n 92u
meas tran trip0 find v(SENSE) at=15.259u
meas tran end0 find v(SENSE) at=30.519u
meas tran cmp_down_v find v(CMP) at=30.519u
meas tran trip2 find v(SENSE) at=76.294u
meas tran end2 find v(SENSE) at=91.554u
meas tran cmp_down_after_v find v(CMP) at=91.554u
meas tran vin_level find v(VIN) at=91.554u

* figures: CMP must sit at the right rail in every decision
let balance_mv = 1000 * $center32
let dac_step_mv = 1000 * ($center33 - $center32)
let sense_down_mv = 1000 * (end0 - trip0)
let sense_down_after_mv = 1000 * (end2 - trip2)
let cmp_error_v = max(abs($cmp_up_v), abs(vin_level - cmp_down_v))
let cmp_error_after_v = max(abs($cmp_up_after_v), abs(vin_level - cmp_down_after_v))
echo "trip_v = $trip_v"
echo "balance_mv = $&balance_mv"
echo "dac_step_mv = $&dac_step_mv"
echo "sense_up_mv = $sense_up_mv"
echo "sense_down_mv = $&sense_down_mv"
echo "sense_up_after_mv = $sense_up_after_mv"
echo "sense_down_after_mv = $&sense_down_after_mv"
echo "cmp_error_v = $&cmp_error_v"
echo "cmp_error_after_v = $&cmp_error_after_v"
.endc
