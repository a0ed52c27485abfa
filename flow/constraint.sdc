# Calibration logic constraints

current_design ldo_cal

# Bench clock, 32.768 kHz
set clock_period 30517.578
create_clock -name clock -period $clock_period [get_ports CLK]

# Input edges
# The bench's 100 ns edges on CLK and RST_N, and the sense comparator's slow edge on CMP, reach
# this block through kit buffers, which sharpen them to at most 1.10 ns (20% to 80%, ss, 1.5 V,
# 0 C, in ngspice). Stating 100 ns here would put every input far off the cells' tables.
set_input_transition 1.2 [get_ports {CLK RST_N CMP}]

# Comparator input
# CMP is sampled on the rising edge. It can move as soon as PRESET rises after that edge, and
# it must have settled one input edge before the next one.
set_input_delay -clock clock -max [expr {$clock_period - 100}] [get_ports CMP]
set_input_delay -clock clock -min 0 [get_ports CMP]

# Reset release
# RST_N clears the synchroniser asynchronously and its release is synchronised in two stages.
set_false_path -from [get_ports RST_N]

# Outputs to the analog blocks
# A trial code must reach the DAC before PRESET falls, half a period after the edge, and PRESET
# must fall within 1 us of CLK so that the amplifier integrates for nearly the whole low phase.
set_load 0.01 [all_outputs]
set_output_delay -clock clock -max [expr {$clock_period / 2}] [get_ports {TRIM[*] CAL DONE}]
set_output_delay -clock clock -max [expr {$clock_period / 2 - 1000}] [get_ports PRESET]
set_output_delay -clock clock -min 0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
