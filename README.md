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

All figures below come from one `.ci/run` on a fresh clone of main (2026-12-24, at the commit "Shorten the
brown-out bench: a 10 us optran step and a narrower 1 mV window"), which ran `signoff run` whole on both
configurations. In `signoff/ldo.toml` every system bench simulates ldo_erramp as extracted from its layout
(Magic, capacitance only) and the other blocks as schematics with estimated wire loads. The calibration bench
co-simulates the logic in Icarus, and the calibration_cells bench simulates it as the kit's standard cells in
transistors. The sign-off tool's own table labels these runs "on the schematic". Each cell is the worst of the
runs at that corner, and "samples" cells are the worst of the fixed-seed mismatch samples. Rows marked as the
plan's targets are project rows, stricter than the specification's limits, which stay as they are.

The verdict was SIGNOFF PASS on both `signoff/ldo.toml` and `signoff/ldo_erramp.toml`, with every planted fault
caught. `signoff/pending` lists the feedback divider's and the pass device's own rows, whose blocks are not drawn
yet, a question about the amplifier's cascode bias that was found while the flag was designed and has not
been checked, and two of the project's targets missed at a crossing outside CI (Crossings document).

| Figure | Limit | tt 1.8 V 27 C | ss 1.5 V 0 C | ff 1.95 V 70 C |
|---|---|---|---|---|
| Output error after calibration, mV | at most 15 | 2.86 | 2.03 | 2.54 |
| Output error, 8 samples, mV | at most 15 | 3.61 | 3.96 | 4.36 |
| Residual input offset, 8 samples, mV | at most 2 | 0.54 | 0.79 | 0.51 |
| Residual offset after a 0 C to 70 C swing, 8 samples, mV (project row) | at most 2 | 0.59 | 0.43 | 0.53 |
| Quiescent current, logic co-simulated, uA | at most 1 (tt) | 0.466 | 0.293 | 0.680 |
| Quiescent current, logic as transistors, uA (project row) | at most 1 (tt) | 0.467 | 0.293 | 0.691 |
| Output error, logic as transistors, mV (project row) | at most 15 | 2.86 | 2.03 | 2.55 |
| Residual input offset, logic as transistors, mV (project row) | at most 2 | 0.43 | 0.69 | 0.13 |
| Search code error, logic as transistors, codes (project row) | at most 0 | 0 | 0 | 0 |
| Final trim code, logic co-simulated and as transistors | none | 31, 31 | 30, 30 | 32, 32 |
| Start-up to within 15 mV, 50 uA, us | at most 500; plan's target 450 | 381 | 394 | 369 |
| Start-up to within 15 mV, 1 uA from the start, us (project row) | at most 500; plan's target 450 | 385 | 409 | 376 |
| Overshoot after the hand-over, 50 uA and 1 uA, mV (plan's target) | at most 60 | 15.2, 33.1 | 21.1, 33.8 | 4.2, 50.2 |
| Load-step excursion, 1 to 50 to 1 uA, mV | at most 250 | 151 | 141 | 170 |
| Load-step settling, us | at most 50; plan's target 40 | 21.6 | 32.8 | 19.1 |
| Phase margin, 1 uA and 50 uA, codes 0, 32, 63, degrees | at least 45; plan's target 55 at ff, 1 uA | 71.2 | 83.0 | 62.6 |
| Comparator, 0.1 step after a 16-step swing, CMP off its rail, V (project row) | at most 0.15 | not run | 0.0003 | not run |
| Model against transistors on the output error, 4 samples, mV | at most 3 | 1.37 | 1.00 | 1.00 |
| PSRR at 10 kHz, 50 uA, dB (stretch) | at least 30 | 33.7 | not run | not run |
| Untrimmed offset, 8 samples, mV (no limit) | none | -1.72 to 0.88 | not run | not run |
| Brown-out: VOUT's drop when BOD rises, 8 samples, mV | at most 15 | 0.15 | 2.04 | -0.03 |
| Brown-out: VIN at which BOD falls, 8 samples, V | at most 1.5 | 1.442 | 1.442 | 1.442 |
| Brown-out: falling threshold above VOUT's band exit, 8 samples, mV (project row) | at least 50 | 171 | 151 | 175 |
| Brown-out: hysteresis, 8 samples, mV (project row) | at least 10 | 30 | 30 | 30 |
| Brown-out: BOD's rise above VOUT's band exit, VIN falling at 2 mV/us, mV (project row) | at least 0 | 84.8 | 54.7 | 107.1 |
| Brown-out: BOD low for good after the ramp's end, us (project row) | at most 100 | 51.6 | 96.1 | 23.6 |
| Brown-out: BOD high from VIN = 1.0 V up to, V (project row) | at least 1.3 | 1.80 | 1.50 | 1.95 |
| Trim step between adjacent codes, ldo_erramp alone, mV | 0 to 1 | 0.441 to 0.474 | 0.376 to 0.531 | 0.457 to 0.486 |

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

The drawn ldo_erramp is 232 um by 156 um (36,219 um2), DRC-clean in the kit's KLayout deck and in Magic's full
rules, and matches its schematic in LVS (187 devices, 14 ports). Its trim steps come from one transient through
all 64 codes on the extracted amplifier, with the other blocks as schematics.

The model predicts the same output error as the transistors within 1.37 mV on all twelve runs of its row. Drawn
over 10,000 mismatch seeds (`make model-seeds`, model only, from the record that `make model-record` wrote from
one model-bench run at tt_1v80_27C and 30 offset-bench samples on the same netlists, 2026-12-24), the output error
has a mean of 2.56 mV and stays below 5.47 mV in 99.73% of draws, every draw is within 15 mV, and the residual
offset after a 0 C to 70 C swing is 1.00 mV at 3 sigma. The untrimmed offset over those 30 samples has a sigma
of 0.85 mV. The
output noise from ngspice's .noise at tt_1v80_27C and 1 uA with the resistors' noise on, integrated from 10 Hz to
100 kHz, is 190 uV rms (the same record, nominal sample). It is an estimate, since ngspice has no periodic noise
analysis and the search is not in it.

### Layout

![ldo_erramp layout](doc/ldo_erramp_layout.png)

ldo_erramp as drawn by `layout/ldo_erramp.py` and rendered by `layout/render.py` (`make png`), 232 um by
156 um. Left: the lvt input pair as a cross-quad in its own n-well at TAIL. Centre: the met3 spines. Right, from
the bottom: the trim DAC array in its ring of dummies, the steering switches, the NMOS mirrors and the PMOS
mirrors.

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

Build the logic and the amplifier's layout, and run the main bench, the whole regulator with its calibration, at
the typical corner:

    make && signoff sim signoff/ldo.toml calibration --corner tt_1v80_27C

Run the calibration logic's Icarus bench and reset test, and its OpenROAD flow from synthesis to routing with
the slack at the slow and fast corners (about a minute):

    signoff sim signoff/ldo.toml logic
    signoff sim signoff/ldo.toml flow

Draw 10,000 mismatch seeds through the model for the output-error distribution, the yield and the residual
offset after a 0 C to 70 C swing (a few seconds, from the block figures recorded in
`model/block_parameters.json`), or check the model's prediction for the divider as drawn:

    make model-seeds
    make model-check

Both refuse the record when a file that its figures depend on has changed since it was made: the netlists, the
decks that the model and offset benches read, the model bench and the amplifier's layout script (the model check
reads the divider as drawn, so it lets that one differ), and name the stale files. Regenerate the record
from the netlists as they are, with the model bench at tt_1v80_27C and 30 samples of the offset bench (about
4 minutes, two simulations at a time), and commit it:

    make model-record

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

The last run took 27 minutes with two simulations at a time, while other simulations shared the machine. It met
every row of the specification, but missed two of the project's targets at a crossing, the overshoot at
ff_1v95_70C with every res_xhigh_po 10% short (60.03 mV against 60 mV) and the flag's release at ss_1v50_0C with
them 10% long (105.1 us against 100 us). Both stand in `signoff/pending`, and the Crossings document gives every case.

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
| layout/ | the klayout.db script that draws ldo_erramp, and the script that renders its picture |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| doc/ | datasheet, design review table, design notes, the crossings, the run times, the plots and their scripts (doc/plots/) |
| tests/ | the project's own tests, with cases/ and fixtures/ |
