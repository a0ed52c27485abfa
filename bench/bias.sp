* Bias current of the retention LDO

.include ../netlist/ldo_bias.sp
.include ../netlist/ldo_erramp.sp
.include trim_code.sp

.param vdd=1.8

* bias block on its own supply branch, so that its current is read alone
vin VIN 0 {vdd}
vbias VIN VBIAS 0
xbias VBIAS 0 NBIAS PBIAS ldo_bias

* amplifier as the bias block's load
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
xamp VIN 0 NBIAS PBIAS VREF VREF OUT T0 T1 T2 T3 T4 T5 0 ldo_erramp

* one bias segment on its own, fed 20 nA, for its resistance
iprobe 0 PROBE 20n
xprobe PROBE 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=630

* starting guess for the bias string
* From a zero guess Newton can drive a res_xhigh_po segment out of the kit model's range.
.nodeset v(NBIAS)=0.4 v(xbias.rb1)={vdd - 1*(vdd - 0.4)/8} v(xbias.rb2)={vdd - 2*(vdd - 0.4)/8}
+ v(xbias.rb3)={vdd - 3*(vdd - 0.4)/8} v(xbias.rb4)={vdd - 4*(vdd - 0.4)/8} v(xbias.rb5)={vdd - 5*(vdd - 0.4)/8}
+ v(xbias.rb6)={vdd - 6*(vdd - 0.4)/8} v(xbias.rb7)={vdd - 7*(vdd - 0.4)/8}

.control
op

* NBIAS and PBIAS branches carry the same current
let ibias_na = i(vbias) * 1e9 / 2
let vnbias_mv = v(NBIAS) * 1000
let segment_mohm = v(PROBE) / 20e-9 / 1e6
echo "ibias_na = $&ibias_na"
echo "vnbias_mv = $&vnbias_mv"
echo "segment_mohm = $&segment_mohm"
.endc
