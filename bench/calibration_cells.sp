* Calibration and start-up with the logic as kit cells in transistors

.include ../netlist/ldo_top.sp
.include ../netlist/ldo_logic_cells.sp
.include ldo_load.sp
.include calibration_core.sp
