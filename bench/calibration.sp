* Calibration and start-up of the retention LDO

.include ../netlist/ldo_top.sp
.include ../netlist/ldo_logic.sp
.include ldo_load.sp
.include calibration_core.sp
