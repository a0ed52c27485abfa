* Divider in the form that extraction writes, with a dummy at each end and wiring capacitance
.subckt ldo_divider VOUT VSS FB
X0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
X1 VOUT net_1_10_2_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
X2 FB net_4_10_2_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
X3 net_4_10_2_6 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
X4 net_1_10_2_6 FB VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X5 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
X6 VOUT FB sky130_fd_pr__cap_mim_m3_1 l=35.21 w=35.21
C0 FB VSS 52.1f
C1 net_1_10_2_6 VSS 20.3f
.ends
