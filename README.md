# Retention LDO

A nanowatt low-dropout regulator for the always-on retention domain of a low-power processor, in SKY130. It holds
1.2 V from a 1.5 V to 1.95 V harvested buffer at under a microamp of quiescent current, into 100 pF of on-chip
decoupling and 1 uA to 50 uA of load, from 0 C to 70 C. A native NMOS source follower (nfet_03v3_nvt) passes the
load current, and a class-AB symmetrical OTA, biased from a res_xhigh_po resistor, drives its gate. At start-up a
successive-approximation search in synthesisable SystemVerilog trims the OTA offset through a 6-bit binary current
DAC inside the OTA, with the OTA itself used as the comparator. A brown-out flag, BOD, rises while VIN is below the
specified range and VOUT is still held. The design starts from the native-follower LDO with
a resistor-biased symmetrical OTA in "Microwatt power management: challenges of on-chip energy harvesting"
(Schmickl, Faseth and Pretl), section 3.2.

```
 VIN ──┬──────────────┬─────────────────────────────┐
       │          ldo_bias (res_xhigh_po)            │ drain
       │              │ NBIAS, PBIAS                 │
 VREF ─┼──► INP ┌─────┴──────┐ OUT   ┌───────────┐ GATE ┌──────────┐
       │        │ ldo_erramp ├──────►│ ldo_calsw ├─────►│ ldo_pass ├──┬──► VOUT
       └─► INN ◄┤ OTA + DAC  │       │ switches, │      │ nvt + Cc │  │  100 pF + 1..50 uA
   (REF or FB)  └─────▲──────┘       │ pull-down │      └──────────┘  │
                      │ TRIM[5:0]    └─────┬─────┘ SENSE  ┌────────────┴┐
                      │                    ▼              │ ldo_divider │──► FB
               ┌──────┴──────┐ CMP   ┌───────────┐        └─────────────┘
   CLK, RST_N ►│ ldo_cal.sv  │◄──────┤ ldo_sense │
               │ SAR, gating ├─CAL──►└───────────┘
               └─────────────┘
```

## Results

All figures below come from one `.ci/run` on a fresh clone of main (2026-12-24, at the commit "Give the calibration and load-step decks their longest step, take the operating points of the trim drift and brown-out benches in 5 us steps, regenerate the model's record, and read the record test's divider from a test case"),
which ran `signoff run` whole on each of the four configurations. In `signoff/ldo.toml` every system bench
simulates ldo_erramp, ldo_pass and ldo_divider as extracted from their layouts (Magic, capacitance only) and the
other blocks as schematics with estimated wire loads. The calibration bench co-simulates the logic in Icarus, and
the calibration_cells bench simulates it as the kit's standard cells in transistors. The sign-off tool's own table
labels these runs "on the schematic". Each cell is the worst of the runs at that corner, and "samples" cells are
the worst of the fixed-seed mismatch samples. Rows marked as the plan's targets are project rows, stricter than
the specification's limits, which stay as they are.

The run took 1320 s by its own time line and ended green. A second run on a fresh clone of the same circuits, at
the next commit, took 1743 s (57 s inside CI's 30 minutes) with the same verdicts and the same figures at this table's precision, since this
machine's speed varies by about 30% from run to run (Run times). `signoff/ldo.toml`, `signoff/ldo_erramp.toml` and
`signoff/ldo_pass.toml` each ended SIGNOFF PASS, with every planted fault caught. `signoff/ldo_divider.toml`,
whose locked limits give the row divider_error its reason, was run whole on its own on the same circuits
(`signoff run`, 2026-12-24) and ended SIGNOFF PASS: divider_error and the project row divider_error_held, the
same figure to the same 3 mV on the same samples, were met at 1.04 mV at worst, and the configuration's two
planted faults were caught. `signoff/pending` also holds the project's run-time figure (179.9
core-minutes of simulation against 145, Run times) and two items outside CI.

| Figure | Limit | tt 1.8 V 27 C | ss 1.5 V 0 C | ff 1.95 V 70 C |
|---|---|---|---|---|
| Output error after calibration, mV | at most 15 | 3.32 | 2.83 | 3.55 |
| Output error, 8 samples, mV | at most 15 | 4.90 | 4.98 | 6.15 |
| Residual input offset, 8 samples, mV | at most 2 | 0.54 | 0.78 | 0.51 |
| Residual offset after a 0 C to 70 C swing, 8 samples, mV (project row) | at most 2 | 0.59 | 0.42 | 0.53 |
| Quiescent current, logic co-simulated, uA | at most 1 (tt) | 0.462 | 0.289 | 0.673 |
| Quiescent current, logic as transistors, uA (project row) | at most 1 (tt) | 0.463 | 0.290 | 0.684 |
| Output error, logic as transistors, mV (project row) | at most 15 | 3.32 | 2.83 | 3.54 |
| Residual input offset, logic as transistors, mV (project row) | at most 2 | 0.43 | 0.68 | 0.12 |
| Search code error, logic as transistors, codes (project row) | at most 0 | 0 | 0 | 0 |
| Final trim code, logic co-simulated and as transistors | none | 31, 31 | 30, 30 | 32, 32 |
| Start-up to within 15 mV, 50 uA, us | at most 500; plan's target 450 | 389 | 410 | 376 |
| Start-up to within 15 mV, 1 uA from the start, us (project row) | at most 500; plan's target 450 | 386 | 412 | 376 |
| Overshoot after the hand-over, 50 uA and 1 uA, mV (plan's target) | at most 60 | 6.0, 25.4 | 13.1, 26.0 | -0.5, 40.2 |
| Load-step excursion, 1 to 50 to 1 uA, mV | at most 250 | 153 | 143 | 171 |
| Load-step settling, us | at most 50; plan's target 40 | 22.8 | 34.5 | 18.6 |
| Phase margin, 1 uA and 50 uA, codes 0, 32, 63, degrees | at least 45; plan's target 55 at ff, 1 uA | 72.3 | 84.5 | 63.9 |
| Comparator, 0.1 step after a 16-step swing, CMP off its rail, V (project row) | at most 0.15 | not run | 0.0003 | not run |
| Model against transistors on the output error, 4 samples, mV | at most 3 | 2.81 | 2.15 | 1.86 |
| Supply rejection at 10 kHz, 50 uA, trim code 32, dB (stretch) | at least 30 | 33.5 | not run | not run |
| Untrimmed offset, 8 samples, mV (no limit) | none | -1.72 to 0.88 | not run | not run |
| Brown-out: VOUT's drop when BOD rises, 8 samples, mV | at most 15 | -0.24 | 2.09 | -0.61 |
| Brown-out: VIN at which BOD falls, 8 samples, V | at most 1.5 | 1.442 | 1.442 | 1.442 |
| Brown-out: falling threshold above VOUT's band exit, 8 samples, mV (project row) | at least 50 | 170 | 151 | 173 |
| Brown-out: hysteresis, 8 samples, mV (project row) | at least 10 | 30 | 30 | 30 |
| Brown-out: BOD's rise above VOUT's band exit, VIN falling at 2 mV/us, mV (project row) | at least 0 | 85.3 | 54.1 | 107.7 |
| Brown-out: BOD low for good after the ramp's end, us (project row) | at most 100 | 51.6 | 96.1 | 23.6 |
| Brown-out: BOD high from VIN = 1.0 V up to, V (project row) | at least 1.3 | 1.80 | 1.50 | 1.95 |
| Trim step between adjacent codes, ldo_erramp alone, mV | 0 to 1 | 0.439 to 0.476 | 0.376 to 0.531 | 0.460 to 0.484 |
| Phase margin, ldo_pass's own configuration, 1 uA and 50 uA, degrees | at least 45 | 79.2 | 94.0 | 71.5 |
| Output error from the drawn divider's ratio, 8 samples, mV (divider_error_held) | at most 3 | 1.04 | 1.04 | 1.04 |

The pass device is nfet_03v3_nvt in thirty fingers of 10 um by 0.5 um, a geometry to which the kit's model is
fitted. With VOUT at 1.2 V and 50 uA it leaves 0.355 V between GATE and VIN at ss_1v50_0C (1.145 V on GATE; a DC
run of ldo_pass alone, schematic, `signoff sim`), and 0.773 V at tt_1v80_27C.

The brown-out flag's thresholds come from static sweeps of the flag with its bias, with BOD held in each state,
and VOUT from a transient of the whole regulator with VIN falling at 2 mV/us, on the same corner and seed
(Design notes, Testbenches). Its nominal thresholds are 1.3915 V falling and 1.4215 V rising at every corner.
Over 30 samples at each corner (`make brownout-spread`, outside CI, 2026-12-24, schematic) the falling threshold
has a sigma of 8.7 mV to 9.1 mV and the rising one 9.0 mV to 9.3 mV, so the 3-sigma spread at VIN is at most
28 mV, and the hysteresis is 30 mV to 32 mV on every sample. The flag draws 27.4 nA at tt_1v80_27C (a transient
of the flag and its bias, schematic, run before the divider's 45 units were joined into ten segments of the same total resistance), and the quiescent rows include it.

The logic's own rows ran once: its Icarus bench found 0 failures and its reset test 0 unknown outputs, and the
stock OpenROAD flow routed it with 0 violations and a worst slack of 0.184 ns (hold, fast corner) over the slow
and fast Liberty corners with a 5% derate.

The output error is the largest deviation from 1.2 V at 50 uA, then at 1 uA, then at 1 uA after VIN moves to
the far end of its range. The quiescent current is the supply current less the load, averaged over 100 us at
1 uA once DONE is high, with the register clock stopped by its kit clock gate. In the calibration bench the
logic is co-simulated, so its own cells draw nothing, and the figure holds only its input buffers and output
drivers, which are kit cells in transistors. In the calibration_cells bench the logic is the flow's synthesised
netlist (69 cells) written as the kit's standard-cell subcircuits and simulated as transistors, powered from VIN
through a meter, and the figure includes all of it (the logic draws 6.25 nA at tt). That bench places a
breakpoint every 0.5 ns in a window at the clock buffer's trip on every clock edge up to DONE, so that ngspice
resolves each flop's edges, and voids a run when the logic draws more than 1 uA over a clock phase or a logic
output sits between 20% and 80% of VIN at a sampling edge. It reads CMP before each of the six decisions and
prints how far the final code lies from the code that those decisions keep. It runs the nominal sample at each
corner. Both views of the logic end on the same code at every corner.

The start-up is counted from the end of the 50 us supply ramp, and DONE rises 346.7 us after it, so the plan's
450 us leaves 103 us for the hand-over. The overshoot is the highest VOUT above 1.2 V between the fall of CAL and
the load step at 650 us. A 1.2 MOhm res_xhigh_po resistor in series with the compensation capacitor puts a zero
near the output pole at 1 uA, which lifts the phase margin. At 1.5 MOhm the amplifier's current times the
resistor stepped GATE past its level after the hand-over at ff_1v95_70C (Design notes, ldo_pass). While PRESET and CAL are high, a switch in ldo_erramp joins the input-pair loads DP and DN, so
a search decision does not inherit the last one's mirror state (Design notes, Comparator memory after a swing).

The three drawn blocks, from the same run (each block's own configuration; areas from its LVS check, device
counts from the netlist that Magic extracted and the system benches simulate):

| Block | Size and area | Devices extracted | DRC | LVS | Own row, worst | Verdict |
|---|---|---|---|---|---|---|
| ldo_erramp | 232 um by 156 um, 36,219 um2 | 244 | 0 errors (KLayout deck and Magic) | match | trim_step 0.376 mV to 0.531 mV (0 to 1 mV) | SIGNOFF PASS; dac_wrong_half caught by trim_step |
| ldo_pass | 86.4 um by 57.8 um, 5,000 um2 | 36 (30 fingers, 4 resistor segments, 2 MIM units) | 0 errors | match | pass_phase_margin 71.5 degrees at ff_1v95_70C, 1 uA (at least 45) | SIGNOFF PASS; cc_wrong_node caught by pass_phase_margin (-20.5 degrees) |
| ldo_divider | 80.4 um by 278.6 um, 22,405 um2 | 28 (24 segments, 2 dummies, 2 MIM units) | 0 errors | match | divider_error and divider_error_held 1.04 mV (at most 3) | SIGNOFF PASS in its rerun alone; divider_short caught by divider_error_held (5.87 mV) and by `make model-check` |

The figures are from the extracted layout where they come from a simulation; area, devices, DRC and LVS from the
layout itself.

The model predicts the same output error as the transistors within 2.81 mV on all twelve runs of its row (at
tt_1v80_27C sample 3, where the transistors' search ended one code from the model's, 27 against 28). Drawn
over 10,000 mismatch seeds (`make model-seeds`, model only, from the record that `make model-record` wrote from
one model-bench run at tt_1v80_27C and 30 offset-bench samples on the same netlists, 2026-12-24), the output error
has a mean of 3.00 mV and stays below 5.64 mV in 99.73% of draws, every draw is within 15 mV, and the residual
offset after a 0 C to 70 C swing is 1.00 mV at 3 sigma. The untrimmed offset over those 30 samples has a sigma
of 0.85 mV. The
output noise from ngspice's .noise at tt_1v80_27C and 1 uA with the resistors' noise on, integrated from 10 Hz to
100 kHz, is 188 uV rms (the same record, nominal sample). It is an estimate, since ngspice has no periodic noise
analysis and the search is not in it.

### Layout

![ldo_erramp layout](doc/ldo_erramp_layout.png)

ldo_erramp as drawn by `layout/ldo_erramp.py` and rendered by `layout/render.py` (`make png`), 232 um by
156 um. Left: the lvt input pair as a cross-quad in its own n-well at TAIL. Centre: the met3 spines. Right, from
the bottom: the trim DAC array in its ring of dummies, the steering switches, the NMOS mirrors and the PMOS
mirrors.

![ldo_pass layout](doc/ldo_pass_layout.png)

ldo_pass as drawn by `layout/ldo_pass.py`, 86 um by 58 um. Bottom left: the thirty fingers of the native
follower in their thick-oxide area. Bottom right: the compensation resistor in four segments. Top: the two MIM
units on one met3 plate.

![ldo_divider layout](doc/ldo_divider_layout.png)

ldo_divider as drawn by `layout/ldo_divider.py`, 80 um by 279 um. Bottom: the 24 folded resistor segments of
the two legs interleaved in one row, with a folded dummy at each end. Top: the upper and lower MIM capacitors.

The three layout scripts share the kit's layer table and the contact stack in `layout/layers.py`.

### The reference input

VREF drives only gates: the INP side of the amplifier's input pair, during calibration the INN side through a
0.42 um by 1 um NMOS switch, and one input device of the brown-out flag. When the calibration ends, INN moves
from REF to FB, and the amplifier's tail couples a dip into VREF through the INP side's gate capacitance. With the
bench's 100 kOhm and 1 pF source it is 62 mV deep, draws 0.34 pC and gives it back over the next 15 us, and VREF
is within 1 mV of 0.6 V for good 18.7 us after CAL falls (calibration bench at tt_1v80_27C, 50 uA, extracted
amplifier, one run of `signoff sim` on the circuits as they are). A reference that is shared with other blocks
must absorb that charge. The INN switches break before they make on both edges of CAL.

## Use

You need ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Magic, Netgen and KLayout, Python 3 with the packages in
`requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The datasheet,
a user guide to the IP, is in the Datasheet document (`doc/datasheet.rst`).
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Build the logic and the drawn blocks' layouts, and run the main bench, the whole regulator with its calibration, at
the typical corner:

    make && signoff sim signoff/ldo.toml calibration --corner tt_1v80_27C

Run the calibration logic's Icarus bench and reset test, and its OpenROAD flow from synthesis to routing with
the slack at the slow and fast corners (about a minute):

    signoff sim signoff/ldo.toml logic
    signoff sim signoff/ldo.toml flow

Draw 10,000 mismatch seeds through the model for the output-error distribution, the yield and the residual
offset after a 0 C to 70 C swing (a few seconds, from the block figures recorded in
`model/block_parameters.json`), or check the model's prediction for the divider as extracted from its layout:

    make model-seeds
    make model-check

Both refuse the record when a file that its figures depend on has changed since it was made: the netlists, the
decks that the model and offset benches read, the model bench, the blocks' layout scripts and the shared layer
module (the model check extracts the divider from its layout and reads its ratio, so it lets the divider's
netlist and layout script differ), and name the stale files. The model check fails when the predicted output
error is over 15 mV, or when the drawn divider's ratio alone moves VOUT by more than its 3 mV line of the
output-error budget. Regenerate the record
from the netlists as they are, with the model bench at tt_1v80_27C and 30 samples of the offset bench (about
4 minutes, two simulations at a time), and commit it:

    make model-record

Measure the drawn divider's output error over 30 mismatch samples at the three corners, on its extracted
netlist (under a minute, outside CI):

    make divider-spread

Draw the brown-out flag's static thresholds over 30 mismatch samples at the three corners (about 11 minutes, two
simulations at a time, outside CI):

    make brownout-spread

Run a calibration, hold RST_N low after DONE, release it and measure the re-calibration at the three corners,
50 uA and 1 uA (about 6 minutes, two simulations at a time, outside CI):

    make recalibration

Redraw the datasheet's plots (about 10 minutes, one simulation at a time):

    make plots

Run the tests:

    make test

Run each block's shortest bench at the crossings of the ranges, and with every res_xhigh_po 10% long and short,
outside CI:

    make crossings

The last run, with six simulations at a time (`signoff run bench/crossings.toml --only spec -j 6`) and the pass
device and divider drawn, took 22 minutes. It met every row of the specification, but missed one of the project's
targets at a crossing, the flag's release at ss_1v50_0C with every res_xhigh_po 10% long (105.1 us against
100 us). It stands in `signoff/pending`, and the Crossings document gives every case.

`.ci/run` installs the Python packages and the Debian packages of any tool that is missing (Icarus Verilog, make,
KLayout, Magic, Netgen, patch), and stops with a message naming ngspice's Icarus library, `signoff`, Yosys, OpenROAD or the
flow scripts when one is missing, since no package carries them. It then builds everything, runs `signoff run` on each configuration in
`signoff/`, side by side, prints `signoff/pending` and runs `make test`. On 8 cores it took 1201 s, and the Run
times document gives every bench's share.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and ldo_top, which joins them |
| rtl/ | the calibration logic and its co-simulation wrapper |
| model/ | the Python model of the calibration, its command bench and the mismatch-seed draw |
| bench/ | ngspice testbenches, and the calibration logic's SystemVerilog testbenches and their command |
| flow/ | the ORFS configuration and constraints of the calibration logic, the flow script, and the script that writes the synthesised netlist as kit cells in SPICE |
| layout/ | the klayout.db scripts that draw ldo_erramp, ldo_pass and ldo_divider, their shared layer table and contact stack, and the script that renders their pictures |
| signoff/ | the sign-off configurations of the system and of each drawn block, the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes, the crossings, the run times, the plots and their scripts (doc/plots/) |
| tests/ | the project's own tests, with cases/ and fixtures/ |
