* Native follower and gate compensation
.subckt ldo_pass VIN VSS GATE VOUT

* pass device
* Keep L at 0.5 um: at 0.6 um the kit switches model bin and GATE rises by about 0.27 V, which ss at 1.5 V cannot afford.
xpass VIN GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10 ad=29 as=29 pd=200.58 ps=200.58 $ GATE 1.07 V at 50 uA, 0.31 V headroom at ss

* compensation, met3 plate on VSS
xcc1 GATE VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3 x 3.55 pF: settles a load step in 36 us at ss_1v50_0C and keeps 52 degrees at ff_1v95_70C, 1 uA
xcc2 GATE VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xcc3 GATE VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* wire estimates
Cw1 GATE VSS 10f $ gate strap along the ten fingers
Cw2 VOUT VSS 20f $ source strap of the 100 um device to the output pin

.ends ldo_pass
