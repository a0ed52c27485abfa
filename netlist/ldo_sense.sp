* Calibration sense comparator
.subckt ldo_sense VIN VSS CAL PRESET SENSE CMP EQ

* control inversions
XCALINV CAL VSS VSS VIN VIN CALB sky130_fd_sc_hd__inv_1
XPREINV PRESET VSS VSS VIN VIN PRESETB sky130_fd_sc_hd__inv_1

* ratioed inverter
* The load is on only while CAL is high. The pair trips near 1.13 V at VIN 1.8 V, close to the
* closed-loop GATE level.
XMLOAD1 TRIP CALB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.9 uA at the trip point; triode there, gain about 9
XMDRIVE1 TRIP SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the 1.13 V trip with the load
XMPARK1 TRIP CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks TRIP low after calibration

* preset switch
XMPRESETN TRIP PRESET SENSE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: charge injection
XMPRESETP TRIP PRESETB SENSE VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: charge injection

* second ratioed inverter
* A copy of the first, so it rests at the same level during the preset, and its gain
* divides the kit gate's threshold error once more.
XMLOAD2 AMP CALB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the first load
XMDRIVE2 AMP TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of the first driver
XMPARK2 AMP CAL VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parks AMP high after calibration

* regeneration
* The NOR with PRESET holds CMP low during the preset, so the kit gate burns no current
* while AMP rests at its mid level.
XREGEN AMP PRESET VSS VSS VIN VIN CMPI sky130_fd_sc_hd__nor2_1
XCMPBUF CMPI VSS VSS VIN VIN CMP sky130_fd_sc_hd__buf_2

* amplifier mirror reset
* High only while both PRESET and CAL are, so a PRESET left high after the search cannot reach the
* amplifier in closed loop.
XEQUAL PRESETB CALB VSS VSS VIN VIN EQ sky130_fd_sc_hd__nor2_1

* wire estimates
Cw1 SENSE VSS 2f
Cw2 TRIP VSS 2f
Cw3 AMP VSS 2f
Cw4 CMPI VSS 1f
Cw5 EQ VSS 5f $ route to the amplifier
.ends
