* Feedback divider, resistive and capacitive
.subckt ldo_divider VOUT VSS FB

* upper leg
* Draw each leg as 12 segments of 0.35 um by 465 um (1953 um2 and 41.1 MOhm a leg), for a mismatch
* of about 0.93 mV sigma at VOUT. At the kit's 0.35 um width the area grows only with the resistance,
* and so does the poly's capacitance to the substrate, which delays FB behind VOUT and must be met by a
* smaller bottom capacitor. Widths between the kit's fixed 0.35 um and 0.69 um are not allowed. Each
* segment is drawn folded once, and few long segments keep the system benches fast.
xtop1 VOUT top1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop2 top1 top2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop3 top2 top3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop4 top3 top4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop5 top4 top5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop6 top5 top6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop7 top6 top7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop8 top7 top8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop9 top8 top9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop10 top9 top10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop11 top10 top11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xtop12 top11 FB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465

* lower leg
xbottom1 FB bottom1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom2 bottom1 bottom2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom3 bottom2 bottom3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom4 bottom3 bottom4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom5 bottom4 bottom5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom6 bottom5 bottom6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom7 bottom6 bottom7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom8 bottom7 bottom8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom9 bottom8 bottom9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom10 bottom9 bottom10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom11 bottom10 bottom11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465
xbottom12 bottom11 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=465

* capacitive divider
* Trim the lower capacitor for the hand-over, with the extracted capacitance at FB in place (126 fF to
* VSS, 110 fF to VOUT) and the amplifier input's 0.59 pF left out. That input sits at REF through the
* search and is joined to FB when the loop closes. The resistors' capacitance to the substrate holds FB
* back while VOUT rises, so the trim sits 0.21 pF below a plain capacitive balance. At ss_1v50_0C a
* 34 um plate let VOUT overshoot by 31 mV after the hand-over, and a 32.8 um plate brought VOUT up from
* below 22 us later. The feedback is 10% lower above a few kHz, which the compensation capacitor
* accounts for.
xctop VOUT FB sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21 $ 2.48 pF
xcbottom FB VSS sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.21 pF

.ends ldo_divider
