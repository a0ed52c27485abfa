* Native follower and gate compensation
.subckt ldo_pass VIN VSS GATE VOUT

* pass device
* Keep L below 0.6 um: from 0.6 um the kit switches model bin and GATE rises by about 0.27 V, which ss at
* 1.5 V cannot afford. Within the bin the longest L and a wide device give the highest gm/gds, which sets
* the supply rejection at 10 kHz.
xpass VIN GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt w=300 l=0.59 nf=30 ad=87 as=87 pd=600.58 ps=600.58 $ gm/gds 16.7 at 50 uA; GATE 1.18 V at tt and 1.28 V at ss, 0.22 V headroom

* compensation, met3 plate on VSS
xcc1 GATE VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3 x 3.55 pF: settles a load step in 35 us at ss_1v50_0C and keeps 55 degrees at ff_1v95_70C, 1 uA
xcc2 GATE VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcc3 GATE VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* wire estimates
Cw1 GATE VSS 20f $ gate strap along the thirty fingers
Cw2 VOUT VSS 40f $ source strap of the 300 um device to the output pin

.ends ldo_pass
