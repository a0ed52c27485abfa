* Class-AB OTA with trim DAC
.subckt ldo_erramp VIN VSS NBIAS PBIAS INP INN OUT T0 T1 T2 T3 T4 T5 EQ

* cascode bias
XMCB VCN PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 10 nA
XMCD VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ sets VCN near 0.56 V at 10 nA; w = 0.42 um falls in a bin whose ss model has a negative Pclm

* tail
XMT1 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x PBIAS: 80 nA
XMT2 TAIL PBIAS VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* Use lvt devices in their own well at TAIL: pfet_01v8 needs 0.81 V of VSG at ss 0 C, which leaves
* the tail source under 0.1 V at VIN 1.5 V. The larger mismatch of lvt is met with gate area, which
* costs no current in weak inversion. Each side is four equal fingers for the cross-quad.
XM1A DP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 4 x 140 um2 a side: 0.46 mV sigma a side
XM1B DP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
XM1C DP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
XM1D DP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
XM2A DN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
XM2B DN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
XM2C DN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
XM2D DN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=35 l=4 nf=1 ad=10.15 as=10.15 pd=70.58 ps=70.58

* input-pair loads, 2 x 8 um unit cells
XMLDP1 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 x 16 um2: 0.6 mV at the input with its copy; larger units drop the mirror pole below 6 times the crossover
XMLDP2 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDP3 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDP4 DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDN1 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDN2 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDN3 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDN4 DN DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down mirror, ratio 3
XMO1 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same 2 x 8 um unit as the DP load, so the ratio is set by count
XMO2 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO6 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO7 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO8 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO9 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO10 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO11 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO12 OC DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOC OUT VCN OC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode: NMOS Early voltage is only 11 V

* pull-up path, ratio 3 then 15:15
XMU1 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same 2 x 8 um unit as the DN load, so the ratio is set by count
XMU2 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU5 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU6 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU7 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU8 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU9 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU10 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU11 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU12 UC DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUC PU VCN UC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the OUT cascode, so both mirrors see the same drain voltage
XMPD1 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 x 8 um unit cells: 0.45 mV at the input for the 15:15 mirror
XMPD2 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD4 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD5 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD6 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD7 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD8 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD9 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD10 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD11 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD12 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD13 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD14 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD15 PU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO1 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO3 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO4 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO5 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO6 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO7 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO8 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO9 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO10 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO11 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO12 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO13 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO14 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO15 OUT PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up boost
* The sink is 1.25 times the source at rest, so RU sits at VSS and the boost is off near balance.
* Loop gain of the boost through PU is 8/15, which gives about twice the pull-up when DP is starved.
* More gain holds PU low for microseconds after the hand-over and VOUT overshoots.
XMRUP RU PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/15 of the PU diode
XMRUN RU DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 of the DP diode
XMRUD RU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 x 4 um, a quarter of the mirror unit's gate: RU must let go within a few us once DP recovers
XMBU1 PU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU2 PU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU3 PU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU4 PU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU5 PU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU6 PU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU7 PU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU8 PU RU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down boost
* Loop gain through DP is 5/2 x 1/4, which gives 2.7 times the pull-down when DN is starved.
XMRDN RD DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 of the DP diode
XMRDP1 RD PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2/15 of the PU diode
XMRDP2 RD PU VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDD1 RD RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x 4 um, a quarter of the mirror unit's gate, as XMRUD
XMRDD2 RD RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD1 DP RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD2 DP RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD3 DP RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD4 DP RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD5 DP RD VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror reset during the preset
* Equalise DP and DN while SENSE is preset, so that no decision inherits the last one's mirror state.
XMEQ DP EQ DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 100 kOhm with EQ high; l = 1 um keeps its leakage and charge small

* trim bit inverters
XMIP0 TB0 T0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width: drives only two switch gates; l = 1 um keeps leakage low
XMIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMIP0; the other five inverters are copies
XMIP1 TB1 T1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP2 TB2 T2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP3 TB3 T3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP4 TB4 T4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIP5 TB5 T5 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIN5 TB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trim DAC units
* Each unit is a separate instance so that it draws its own mismatch.
XDU0_0 X0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 26 um2: 2% unit, 0.21 nA
XDU1_0 X1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU1_1 X1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU2_0 X2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU2_1 X2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU2_2 X2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU2_3 X2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU3_0 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU3_1 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU3_2 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU3_3 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU3_4 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU3_5 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU3_6 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU3_7 X3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_0 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_1 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_2 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_3 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_4 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_5 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_6 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_7 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_8 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_9 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_10 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_11 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_12 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_13 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_14 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU4_15 X4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_0 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_1 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_2 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_3 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_4 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_5 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_6 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_7 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_8 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_9 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_10 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_11 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_12 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_13 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_14 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_15 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_16 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_17 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_18 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_19 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_20 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_21 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_22 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_23 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_24 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_25 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_26 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_27 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_28 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_29 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_30 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDU5_31 X5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XDUH XH NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fixed unit centres code 32

* steering switches
* A high bit sinks its units from DN, which lowers the pull-up and moves OUT down.
XSN0 X0 T0 DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L for leakage
XSP0 X0 TB0 DP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XSN0, so both halves see the same switch
XSN1 X1 T1 DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP1 X1 TB1 DP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN2 X2 T2 DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 X2 TB2 DP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN3 X3 T3 DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP3 X3 TB3 DP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN4 X4 T4 DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP4 X4 TB4 DP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN5 X5 T5 DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP5 X5 TB5 DP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH XH VIN DP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always on; copy of the steering switches so the half unit sees the same drop

.ends
