* Supply rejection of the retention LDO

.include ../netlist/ldo_top.sp
.include ldo_load.sp
.include trim_code.sp

.param vdd=1.8
.param iload=50u

vin VIN 0 {vdd} ac 1
vref0 VREF0 0 0.6
rref VREF0 VREF 100k
cref VREF 0 1p
iload 0 IREF {iload}
xload VOUT 0 IREF ldo_load

xdut VIN 0 VREF VOUT 0 0 CMP T0 T1 T2 T3 T4 T5 BOD ldo_top

.control
* The operating point is found by a 1 ms transient from a zero state (optran): Newton from a zero
* guess can drive a res_xhigh_po segment out of the kit model's range ("out of range for sqrt").
optran 0 0 0 1u 1m 0
save v(VOUT)
ac dec 20 100 1meg
meas ac gain_10k find vdb(VOUT) at=10k
let psrr_db = -gain_10k
echo "psrr_db = $&psrr_db"
.endc
