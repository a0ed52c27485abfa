* Calibration logic as kit standard cells
.include ../build/logic/ldo_cal_cells.sp

.subckt ldo_logic VIN VSS CLK RST_N CMP T0 T1 T2 T3 T4 T5 CAL PRESET DONE

* supply meter
vmeter VIN VDIG 0

* input buffers
XCLKBUF CLK VSS VSS VDIG VDIG CLKI sky130_fd_sc_hd__clkbuf_1
XRSTBUF RST_N VSS VSS VDIG VDIG RSTI sky130_fd_sc_hd__buf_1

* search logic, synthesised
XCORE VDIG VSS CLKI RSTI CMP CT5 CT4 CT3 CT2 CT1 CT0 CCAL CPRESET CDONE ldo_cal_cells

* output drivers
XDONEBUF CDONE VSS VSS VDIG VDIG DONE sky130_fd_sc_hd__buf_2
XPRESETBUF CPRESET VSS VSS VDIG VDIG PRESET sky130_fd_sc_hd__buf_2
XCALBUF CCAL VSS VSS VDIG VDIG CAL sky130_fd_sc_hd__buf_2
XT5BUF CT5 VSS VSS VDIG VDIG T5 sky130_fd_sc_hd__buf_2
XT4BUF CT4 VSS VSS VDIG VDIG T4 sky130_fd_sc_hd__buf_2
XT3BUF CT3 VSS VSS VDIG VDIG T3 sky130_fd_sc_hd__buf_2
XT2BUF CT2 VSS VSS VDIG VDIG T2 sky130_fd_sc_hd__buf_2
XT1BUF CT1 VSS VSS VDIG VDIG T1 sky130_fd_sc_hd__buf_2
XT0BUF CT0 VSS VSS VDIG VDIG T0 sky130_fd_sc_hd__buf_2

* unknown-bit count, always zero for transistors
vunknown UNKNOWN VSS 0

* wire estimates
Cw1 CLKI VSS 2f
Cw2 RSTI VSS 2f
.ends
