* Calibration switches
.subckt ldo_calsw VIN VSS CAL REF FB INN OUT GATE SENSE

* complement of CAL
xinvp CALB CAL VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width: drives two switch gates and a NOR input; l = 1 um for low leakage
xinvn CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xinvp

* non-overlapping gates of the INN switches
* Each NOR holds its switch open until the other switch's gate has fallen below the NOR threshold
* (0.56 V to 0.72 V across the corners), where a switch at 0.6 V is above 10 GOhm, so REF and FB are
* not joined on either edge of CAL.
xrefonp1 REFONP CALB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width: drives one switch gate and one NOR input; l = 1 um for low leakage
xrefonp2 REFON FBON REFONP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefonp1; the weak series pair keeps the NOR threshold low
xrefonn1 REFON CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefonp1
xrefonn2 REFON FBON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefonp1
xfbonp1 FBONP CAL VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefonp1
xfbonp2 FBON REFON FBONP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefonp2
xfbonn1 FBON CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefonp1
xfbonn2 FBON REFON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefonp1

* input to REF or FB
* NMOS alone passes 0.6 V with 0.3 V overdrive at 1.5 V, and leaves no p+ junction on FB to leak to VIN.
xrefn INN REFON REF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 77 kOhm at ss is far below the INN gate impedance; l = 1 um for leakage
xfbn INN FBON FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefn

* output to GATE or SENSE
xgaten OUT CALB GATE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ wider than the other NMOS switches: this gate carries the loop into GATE
xgatep OUT CAL GATE VIN sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 MOhm at 1 V, ss 1.5 V
xsensen OUT CAL SENSE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ short and wide: OUT must follow SENSE back to the trip point within the preset
xsensep OUT CALB SENSE VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsensen

* GATE pull-down
xpull GATE CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: off leakage into GATE at 70 C

* wire estimates
Cw1 CALB VSS 1f
Cw2 INN VSS 1f
Cw3 OUT VSS 1f
Cw4 REFON VSS 1f
Cw5 FBON VSS 1f

.ends ldo_calsw
