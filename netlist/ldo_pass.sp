* Native follower and gate compensation
.subckt ldo_pass VIN VSS GATE VOUT

* pass device
* Fingers of 10 um by 0.5 um, the geometry the kit's model is fitted at. From 0.59 um to 0.6 um the model
* changes bin and GATE jumps by about 0.1 V, and inside the 0.5 um bin GATE rises with L, so the shortest
* legal length leaves the most headroom at ss and 1.5 V.
xpass VIN GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt w=300 l=0.5 nf=30 ad=87 as=87 pd=600.58 ps=600.58 $ 30 x 10 um: GATE 1.145 V at 50 uA at ss_1v50_0C, 0.355 V of headroom

* compensation, met3 plate on VSS
xrz GATE CZ VSS sky130_fd_pr__res_xhigh_po w=0.35 l=164 $ 1.2 MOhm: the zero lifts the phase at the 1 uA output pole; at 1.5 MOhm the amplifier current times R stepped GATE past its level after the hand-over (62.6 mV overshoot at ff, 1 uA)
xcc1 CZ VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 2 x 3.55 pF: a third unit slows the load-step recovery past 40 us at ss_1v50_0C
xcc2 CZ VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42

.ends ldo_pass
