* Feedback divider, resistive and capacitive
.subckt ldo_divider VOUT VSS FB

* upper leg
* Draw each leg as 12 equal segments so the two legs interleave in one common-centroid row and every segment takes its own mismatch draw.
xtop1 VOUT top1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357 $ 125 um2 a segment, 1500 um2 a leg
xtop2 top1 top2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop3 top2 top3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop4 top3 top4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop5 top4 top5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop6 top5 top6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop7 top5 top7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop8 top7 top8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop9 top8 top9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop10 top9 top10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop11 top10 top11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xtop12 top11 FB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357

* lower leg
xbottom1 FB bottom1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom2 bottom1 bottom2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom3 bottom2 bottom3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom4 bottom3 bottom4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom5 bottom4 bottom5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom6 bottom5 bottom6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom7 bottom6 bottom7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom8 bottom7 bottom8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom9 bottom8 bottom9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom10 bottom9 bottom10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom11 bottom10 bottom11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357
xbottom12 bottom11 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=357

* capacitive divider
* Trim the lower capacitor for the 0.14 pF that the resistors' poly, the switches and wiring put on FB,
* but not for the 0.59 pF of the amplifier input. That input sits at REF through the search and is
* joined to FB when the loop closes, and with this trim the charge it brings matches what the divider
* needs at 1.2 V, so FB starts at its resistive level. Counting it as well left a 50 mV error at VOUT
* that decayed with the resistors' 100 us time constant (start-up 543 us at ss_1v50_0C). The feedback
* is then 10% lower above a few kHz, which the compensation capacitor accounts for.
xctop VOUT FB sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21 $ 2.5 pF
xcbottom FB VSS sky130_fd_pr__cap_mim_m3_1 w=33.86 l=33.86 $ 2.31 pF: 2.5 pF less the 0.14 pF and a little margin

* wire estimates
Cw1 FB VSS 5f

.ends ldo_divider
