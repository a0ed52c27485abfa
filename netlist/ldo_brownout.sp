* Brown-out flag
.subckt ldo_brownout VIN VSS NBIAS PBIAS VREF BOD

* divider
* 44 units of 2.05 MOhm and 97 um2 below XRH, 4380 um2 of res_xhigh_po in all: 90 MOhm with XRH shorted,
* 20 nA at 1.8 V. The flag rises as TAP falls through VREF at 44/19 x 0.6 V = 1.389 V. With the flag high
* XRH is in series, and it falls again at 45/19 x 0.6 V = 1.421 V. The units are joined into segments of up
* to five, since each res_xhigh_po costs every system bench its own voltage-dependent source, and matching
* follows the total area, not the count.
XRH VIN H VSS sky130_fd_pr__res_xhigh_po w=0.35 l=278 $ hysteresis unit, shorted by XMHYS while BOD is low: about 31 mV at VIN
XRT1 H T1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1390 $ five units, 10.3 MOhm
XRT2 T1 T2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1390
XRT3 T2 T3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1390
XRT4 T3 T4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1390
XRT5 T4 TAP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1390
XRB1 TAP B1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1390
XRB2 B1 B2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1390
XRB3 B2 B3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1390
XRB4 B3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1112 $ four units: 19 below TAP

* hysteresis switch
XMHYS H BOD VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tens of kOhm on against the 2 MOhm segment; l = 1 um for leakage when off

* tail
* Every current is a copy of the PBIAS diode (w = 4, l = 8, 40 nA), and NBIAS is not used. Narrow
* stacks keep this block's gate area on the shared PBIAS net to 72 um2: stacks at w = 2 um put
* 360 um2 there and settled PBIAS about 25 us later at tt_1v80_27C. Avoid w = 1 um, which falls
* in a bin whose ss model has a negative Pclm.
XMT1 MT1 PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series: 4.9 nA at tt
XMT2 MT2 PBIAS MT1 VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3 TAIL PBIAS MT2 VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* Use lvt devices in their own well at TAIL, so that the pair still steers at VIN 1.0 V with its
* gates near 0.6 V. TAP drives the diode side, so a low TAP, or a tail with no current yet, leaves
* O1 low and the flag high.
XM1 D1 TAP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 a side: 2.7 mV sigma for the pair
XM2 O1 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XM1

* mirror load
XMLD D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um2: 2.4 mV at the input with its copy; a larger gate slows D1 against O1 at start-up
XMLO O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMLD

* start-up hold on O1
* While the tail current comes up after the supply ramp, XM2 charges O1 before D1 has turned the
* mirror on. The capacitor makes O1 no faster than D1, so a supply that settles inside the
* hysteresis does not release the flag.
XCO1 O1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF: O1 rises no faster than D1 at start-up

* second stage
XMS2 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L a quarter of the mirror's: O2 falls only once O1 is about 40 mV above D1
XML1 ML1 PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series: 2.5 nA at tt
XML2 ML2 PBIAS ML1 VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML3 ML3 PBIAS ML2 VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML4 ML4 PBIAS ML3 VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML5 ML5 PBIAS ML4 VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML6 O2 PBIAS ML5 VIN sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCAP VIN O2 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 34 fF to VIN: O2 follows the supply ramp before PBIAS is up

* output stage
XOUT1 O2 VSS VSS VIN VIN FLAGB sky130_fd_sc_hd__inv_1
XOUT2 FLAGB VSS VSS VIN VIN BOD sky130_fd_sc_hd__inv_1

* wire estimates
Cw1 TAP VSS 2f
Cw2 O1 VSS 2f
Cw3 O2 VSS 2f
Cw4 FLAGB VSS 1f
Cw5 BOD VSS 2f
.ends
