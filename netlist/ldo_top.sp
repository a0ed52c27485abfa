* Retention LDO analog top

.include ldo_bias.sp
.include ldo_erramp.sp
.include ldo_calsw.sp
.include ldo_sense.sp
.include ldo_pass.sp
.include ldo_divider.sp
.include ldo_brownout.sp

.subckt ldo_top VIN VSS VREF VOUT CAL PRESET CMP T0 T1 T2 T3 T4 T5 BOD
xbias VIN VSS NBIAS PBIAS ldo_bias
xamp VIN VSS NBIAS PBIAS VREF INN OUT T0 T1 T2 T3 T4 T5 EQ ldo_erramp
xsw VIN VSS CAL VREF FB INN OUT GATE SENSE ldo_calsw
xsense VIN VSS CAL PRESET SENSE CMP EQ ldo_sense
xpass VIN VSS GATE VOUT ldo_pass
xdiv VOUT VSS FB ldo_divider

* last, so that the blocks above keep their mismatch draws
xbod VIN VSS NBIAS PBIAS VREF BOD ldo_brownout
.ends ldo_top
