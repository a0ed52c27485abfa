* Calibration logic in co-simulation
.subckt ldo_logic VIN VSS CLK RST_N CMP T0 T1 T2 T3 T4 T5 CAL PRESET DONE

* supply meter
vmeter VIN VDIG 0

* input buffers
XCLKBUF CLK VSS VSS VDIG VDIG CLKI sky130_fd_sc_hd__clkbuf_1
XRSTBUF RST_N VSS VSS VDIG VDIG RSTI sky130_fd_sc_hd__buf_1

* input bridges
* One threshold at VIN/2: a level between two thresholds would reach the logic as unknown.
AIN [CMP RSTI CLKI] [DCMP DRST DCLK] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* search logic
* Vector bits go most significant first: in = {CMP, RST_N, CLK},
* out = {DONE, PRESET, CAL, TRIM[5:0]}.
* The RTL has no delays, so every output is given one lumped 10 ns delay here, about a kit
* flip-flop and buffer at the slow corner. With the default 1 ns the co-simulation forced an
* analog step back behind an Icarus time it had already run to ("time reversal").
ACAL [DCMP DRST DCLK] [DDONE DPRESET DCAL DT5 DT4 DT3 DT2 DT1 DT0] calibration_logic
.model calibration_logic d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/ldo_cal.vvp"]

* output bridges
AOUT [DDONE DPRESET DCAL DT5 DT4 DT3 DT2 DT1 DT0] [ADONE APRESET ACAL AT5 AT4 AT3 AT2 AT1 AT0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n

* output drivers
XDONEBUF ADONE VSS VSS VDIG VDIG DONE sky130_fd_sc_hd__buf_2
XPRESETBUF APRESET VSS VSS VDIG VDIG PRESET sky130_fd_sc_hd__buf_2
XCALBUF ACAL VSS VSS VDIG VDIG CAL sky130_fd_sc_hd__buf_2
XT5BUF AT5 VSS VSS VDIG VDIG T5 sky130_fd_sc_hd__buf_2
XT4BUF AT4 VSS VSS VDIG VDIG T4 sky130_fd_sc_hd__buf_2
XT3BUF AT3 VSS VSS VDIG VDIG T3 sky130_fd_sc_hd__buf_2
XT2BUF AT2 VSS VSS VDIG VDIG T2 sky130_fd_sc_hd__buf_2
XT1BUF AT1 VSS VSS VDIG VDIG T1 sky130_fd_sc_hd__buf_2
XT0BUF AT0 VSS VSS VDIG VDIG T0 sky130_fd_sc_hd__buf_2

* unknown-bit monitor
* Each bit is XORed with itself, which gives 0 for a known bit and unknown for an unknown one.
* The monitor bridge turns that into 0 V or 1 V, and the summer gives UNKNOWN as the count of
* unknown TRIM and CAL bits. (A bridge with out_low = out_high = 0 never reaches out_undef, so
* it cannot read unknown bits directly.) Nothing here loads the circuit.
AKCAL [DCAL DCAL] KCAL known_is_zero
AKT5 [DT5 DT5] KT5 known_is_zero
AKT4 [DT4 DT4] KT4 known_is_zero
AKT3 [DT3 DT3] KT3 known_is_zero
AKT2 [DT2 DT2] KT2 known_is_zero
AKT1 [DT1 DT1] KT1 known_is_zero
AKT0 [DT0 DT0] KT0 known_is_zero
.model known_is_zero d_xor rise_delay=1n fall_delay=1n
AUNK [KCAL KT5 KT4 KT3 KT2 KT1 KT0] [UCAL UT5 UT4 UT3 UT2 UT1 UT0] unknown_bridge
.model unknown_bridge dac_bridge out_low=0 out_high=2 out_undef=1 t_rise=1n t_fall=1n
ASUM [%v(UCAL) %v(UT5) %v(UT4) %v(UT3) %v(UT2) %v(UT1) %v(UT0)] %v(UNKNOWN) unknown_count
.model unknown_count summer

* wire estimates
Cw1 CLKI VSS 2f
Cw2 RSTI VSS 2f
.ends
