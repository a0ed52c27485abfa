* Native follower and gate compensation
.subckt ldo_pass VIN VSS GATE VOUT

* pass device
* Keep L below 0.6 um: from 0.6 um the kit switches model bin and GATE rises by about 0.27 V, which ss at
* 1.5 V cannot afford. Within the bin the longest L and a wide device give the highest gm/gds, which sets
* the supply rejection at 10 kHz.
xpass VIN GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt w=300 l=0.59 nf=30 ad=87 as=87 pd=600.58 ps=600.58 $ gm/gds 16.7 at 50 uA; GATE 1.18 V at tt and 1.28 V at ss, 0.22 V headroom

* compensation, met3 plate on VSS
xrz GATE CZ VSS sky130_fd_pr__res_xhigh_po w=0.35 l=205 $ 1.5 MOhm: GATE steps back by I R when the amplifier current reverses at the hand-over, and the zero lifts the phase at the 1 uA output pole
xcc1 CZ VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 2 x 3.55 pF: a third unit slows the load-step recovery past 40 us at ss_1v50_0C
xcc2 CZ VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* wire estimates
Cw1 GATE VSS 20f $ gate strap along the thirty fingers
Cw2 VOUT VSS 40f $ source strap of the 300 um device to the output pin
Cw3 CZ VSS 10f $ resistor to the capacitor plates

.ends ldo_pass
