* Feedback divider, resistive and capacitive
.subckt ldo_divider VOUT VSS FB

* upper leg
* Draw each leg as 36 segments of 0.35 um by 155 um (1953 um2 and 41.1 MOhm a leg), for a mismatch
* of about 0.93 mV sigma at VOUT. At the kit's 0.35 um width the area grows only with the resistance,
* and so does the poly's capacitance to the substrate, which delays FB behind VOUT and must be met by a
* smaller bottom capacitor. Widths between the kit's fixed 0.35 um and 0.69 um are not allowed.
xtop1 VOUT top1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop2 top1 top2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop3 top2 top3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop4 top3 top4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop5 top4 top5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop6 top5 top6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop7 top6 top7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop8 top7 top8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop9 top8 top9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop10 top9 top10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop11 top10 top11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop12 top11 top12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop13 top12 top13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop14 top13 top14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop15 top14 top15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop16 top15 top16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop17 top16 top17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop18 top17 top18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop19 top18 top19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop20 top19 top20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop21 top20 top21 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop22 top21 top22 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop23 top22 top23 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop24 top23 top24 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop25 top24 top25 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop26 top25 top26 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop27 top26 top27 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop28 top27 top28 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop29 top28 top29 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop30 top29 top30 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop31 top30 top31 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop32 top31 top32 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop33 top32 top33 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop34 top33 top34 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop35 top34 top35 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xtop36 top35 FB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155

* lower leg
xbottom1 FB bottom1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom2 bottom1 bottom2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom3 bottom2 bottom3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom4 bottom3 bottom4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom5 bottom4 bottom5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom6 bottom5 bottom6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom7 bottom6 bottom7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom8 bottom7 bottom8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom9 bottom8 bottom9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom10 bottom9 bottom10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom11 bottom10 bottom11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom12 bottom11 bottom12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom13 bottom12 bottom13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom14 bottom13 bottom14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom15 bottom14 bottom15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom16 bottom15 bottom16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom17 bottom16 bottom17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom18 bottom17 bottom18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom19 bottom18 bottom19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom20 bottom19 bottom20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom21 bottom20 bottom21 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom22 bottom21 bottom22 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom23 bottom22 bottom23 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom24 bottom23 bottom24 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom25 bottom24 bottom25 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom26 bottom25 bottom26 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom27 bottom26 bottom27 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom28 bottom27 bottom28 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom29 bottom28 bottom29 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom30 bottom29 bottom30 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom31 bottom30 bottom31 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom32 bottom31 bottom32 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom33 bottom32 bottom33 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom34 bottom33 bottom34 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom35 bottom34 bottom35 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155
xbottom36 bottom35 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=155

* capacitive divider
* Trim the lower capacitor for the hand-over, with the extracted capacitance at FB in place (128 fF to
* VSS, 110 fF to VOUT) and the amplifier input's 0.59 pF left out. That input sits at REF through the
* search and is joined to FB when the loop closes. The resistors' capacitance to the substrate holds FB
* back while VOUT rises, so the trim sits 0.21 pF below a plain capacitive balance. Balanced, VOUT
* overshot by 52 mV after the hand-over and took 510 us to settle at ss_1v50_0C. The feedback is 10%
* lower above a few kHz, which the compensation capacitor accounts for.
xctop VOUT FB sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21 $ 2.48 pF
xcbottom FB VSS sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.21 pF, trimmed at ss_1v50_0C for the least overshoot and error

.ends ldo_divider
