# Calibration logic constraints

current_design ldo_cal

# Bench clock, 32.768 kHz
set clock_period 30517.578
create_clock -name clock -period $clock_period [get_ports CLK]

# Input edges
# CLK and RST_N arrive from the bench with edges of about 100 ns, far slower than the cells'
# tables, and enter through a kit clkbuf_1 and buf_1 outside this block. CMP leaves the sense
# comparator through a kit buf_2. With a 100 ns input ramp and 5 fF of load, these buffers gave
# output edges of 0.92 ns (buf_1 and clkbuf_1) and 1.10 ns (buf_2) from 20% to 80% at
# ss, 1.5 V and 0 C, the slowest of the three corners simulated.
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
