* Trim drift of the retention LDO across temperature

.include ../netlist/ldo_top.sp
.include ldo_load.sp
.include trim_code.sp

.param vdd=1.8

vin VIN 0 {vdd}
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p

* load: 50 uA in both states, as the calibration bench holds it through the search
iload 0 IREF 50u
xload VOUT 0 IREF ldo_load

* calibration state from the bench, preset released
vcal CAL 0 {vdd}
xdut VIN 0 VREF VOUT CAL 0 CMP T0 T1 T2 T3 T4 T5 BOD ldo_top

.control
* Find every operating point by a 1 ms transient from a zero state (optran) with Gear steps of at
* most 5 us, 2 s to 4 s each on a shared machine. An op does not start from the last solution, since Newton restarts
* every transistor from its default bias, and from there it fails on about half of these ops. Gmin
* and source stepping can drive a res_xhigh_po segment out of the kit model's range. With the pass
* device and divider drawn, steps of 20 us and 10 us also took the flag's resistor out of that range
* in one op of ff_1v95_70C sample 6, and 5 us did not; on sample 1 the residuals moved by under 10 nV.
save v(VIN) v(VREF) v(xdut.inn) v(CMP)
optran 0 0 0 5u 1m 0
option method=gear
let vhigh = @vin[dc]
set vhigh = $&vhigh

foreach tcal 0 70
  if $tcal eq 0
    set tswing = 70
  else
    set tswing = 0
  end

  * search from bit 5 down, keeping a trial bit while CMP is low
  option temp=$tcal
  alter vcal dc = $vhigh
  set code = 0
  foreach bit 5 4 3 2 1 0
    let trial = $code + 2^$bit
    set trial = $&trial
    foreach k 0 1 2 3 4 5
      let level = $vhigh * (floor($trial / 2^$k) - 2 * floor($trial / 2^($k + 1)))
      alter vt$k dc = $&level
    end
    op
    let cmp_low = v(CMP) lt 0.5 * v(VIN)
    if cmp_low
      set code = $trial
    end
  end

  * close the loop, then swing the temperature with the code held
  foreach k 0 1 2 3 4 5
    let level = $vhigh * (floor($code / 2^$k) - 2 * floor($code / 2^($k + 1)))
    alter vt$k dc = $&level
  end
  alter vcal dc = 0
  op
  let residual = 1000 * (v(xdut.inn) - v(VREF))
  set same = $&residual
  option temp=$tswing
  op
  let residual = 1000 * (v(xdut.inn) - v(VREF))
  set swing = $&residual

  if $tcal eq 0
    set code_cold = $code
    set same_cold = $same
    set swing_cold = $swing
  else
    set code_hot = $code
    set same_hot = $same
    set swing_hot = $swing
  end
end

let residual_mv = max(abs($swing_cold), abs($swing_hot))
echo "code_0c = $code_cold"
echo "code_70c = $code_hot"
echo "residual_0c_mv = $same_cold"
echo "residual_70c_mv = $same_hot"
echo "residual_0c_at_70c_mv = $swing_cold"
echo "residual_70c_at_0c_mv = $swing_hot"
echo "residual_mv = $&residual_mv"
.endc
