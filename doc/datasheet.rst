Retention LDO
=============

The retention LDO is a nanowatt low-dropout regulator in SKY130 for the always-on retention domain of a low-power
processor. It holds 1.2 V from a 1.5 V to 1.95 V harvested buffer into 1 uA to 50 uA of load and 100 pF of
on-chip decoupling, from 0 C to 70 C, and draws under 1 uA of quiescent current at the typical corner. A native
NMOS source follower (nfet_03v3_nvt) passes the load current, and a class-AB symmetrical OTA, biased from a
res_xhigh_po resistor, drives its gate. The output is fed back through a 1:1 res_xhigh_po divider, so VOUT is
twice the reference.

At start-up a successive-approximation search trims the OTA's input offset through a 6-bit binary current DAC
inside the OTA. The OTA itself is the comparator: during the search both of its inputs are tied to the reference,
its output drives a sense inverter instead of the pass gate, and a pull-down holds the pass gate low. The search
is the SystemVerilog block ldo_cal, clocked at 32.768 kHz. When it ends, the loop closes and the logic stops its
clock.

A brown-out flag, BOD, is high while VIN is below the range in which the regulator is specified, and warns the
processor while the retention rail is still held.

::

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

Ports
-----

The IP is delivered as two parts: the analog top ldo_top (a SPICE subcircuit of seven blocks) and the calibration
logic ldo_cal (synthesisable SystemVerilog). You connect the logic's TRIM, CAL and PRESET outputs to the analog
top and its CMP output back to the logic. Both parts run from VIN.

ldo_top
~~~~~~~

======= ========= ===============================================================================================
Port    Direction Function
======= ========= ===============================================================================================
VIN     supply    Input supply, 1.5 V to 1.95 V. Feeds the pass device's drain, the bias, the amplifier and the
                  sense stage.
VSS     supply    Ground. The pass device's body is the substrate, so it is tied here.
VREF    input     Reference, 0.6 V. It drives gates only (see The reference input).
VOUT    output    Regulated 1.2 V. You must place 100 pF of decoupling from VOUT to VSS.
CAL     input     Calibration mode while high: INN is tied to VREF, the amplifier drives the sense stage, and the
                  pass gate is pulled to VSS.
PRESET  input     While high, holds the sense stage's input at its trip point before each decision.
CMP     output    Decision of the sense stage, at VIN logic levels. High when the amplifier's output is below the
                  trip point, and low while PRESET is high. Driven by a kit buf_2.
T0..T5  input     Trim code, offset binary, T5 the most significant bit. Code 32 means no trim. VIN logic levels.
BOD     output    Brown-out flag, high while VIN is low (see Brown-out flag). VIN logic levels, driven by a kit
                  inv_1. The logic does not read it.
======= ========= ===============================================================================================

ldo_cal
~~~~~~~

========= ========= =============================================================================================
Port      Direction Function
========= ========= =============================================================================================
CLK       input     32.768 kHz clock. The register clock is stopped by a kit clock gate once DONE is high.
RST_N     input     Active-low reset. Its release starts a calibration, and it is synchronised to CLK inside.
CMP       input     Decision from ldo_top.
TRIM[5:0] output    Trim code to T5..T0. It is 32 during reset and holds its final value after the search.
CAL       output    High from reset until the search ends, then low.
PRESET    output    High in the high half of each settle and search cycle, low otherwise.
DONE      output    Rises when CAL falls and stays high until the next reset.
========= ========= =============================================================================================

In the testbenches CLK and RST_N reach ldo_cal through kit buffers (clkbuf_1 and buf_1), and every output
reaches ldo_top through a kit buf_2 powered from VIN, so that each switch sees a real driver.

Operating conditions
--------------------

============================== =================================================================================
Condition                      Range
============================== =================================================================================
Supply VIN                     1.5 V to 1.95 V
Temperature                    0 C to 70 C
Process corners simulated      tt at 1.8 V and 27 C, ss at 1.5 V and 0 C with resistors and capacitors high, ff at
                               1.95 V and 70 C with resistors and capacitors low
Load current                   1 uA to 50 uA
Output decoupling              100 pF on chip (four 25 pF MIM capacitors in the testbenches)
Reference VREF                 0.6 V, from a 100 kOhm source with 1 pF in the testbenches
CLK                            32.768 kHz with edges of about 100 ns, through 1 kOhm in the testbenches
============================== =================================================================================

The load in the testbenches is a kit NMOS current sink, which keeps its current down to about 0.26 V on VOUT.

Calibration
-----------

CAL is high from reset until the search ends. While CAL is high, INN is tied to VREF, the amplifier output
drives only the sense stage, and the pass gate is held at VSS. The native follower's threshold is below zero,
so VOUT does not fall to 0 V during the search but rests above it (0.287 V on average from 200 us to 300 us in
the run of the figure below). The retention domain is not powered until the loop closes.

The sequence counts rising edges of CLK after RST_N is released:

============== ================================================ === ===========
Rising edges   Step                                             CAL TRIM
============== ================================================ === ===========
1 and 2        Reset synchroniser                               1   32
3 to 5         Settle, so that the amplifier has started        1   32
6 to 10        Decide bits 5 to 1, apply the next trial bit     1   trial code
11             Decide bit 0, close the loop, gate the clock     0   final code
============== ================================================ === ===========

In each search cycle the trial code is applied on the rising edge while PRESET holds the amplifier output at the
sense stage's trip point and joins the amplifier's two input-pair loads, so that no decision inherits the last
one's internal state. PRESET falls on the falling edge, the amplifier integrates its input offset for half a
period, and CMP is sampled on the next rising edge. A trial bit is kept while CMP is low, since a higher code moves
the amplifier output down.

DONE therefore rises 305 us to 336 us after the release, depending on where in the clock period RST_N is
released.

The sign-off simulated one release time. In the calibration testbench the supply ramps up in 50 us and RST_N is
released 11.3 us after the end of the ramp, 0.3 us after a rising edge of CLK, so the first rising edge after the
release comes 41.5 us after the end of the ramp. The first decision then comes 194 us after the end of the ramp,
and DONE rises at 396.8 us. Both ends of the sequence are close to this timing:

* At ss_1v50_0C the amplifier needs about 160 us after the ramp to start. With one settle cycle fewer, which
  moves the first decision 30.5 us earlier, one mismatch sample at ss_1v50_0C ended 2.6 mV off (Design notes,
  section ldo_cal in the system benches).
* At ss_1v50_0C with 1 uA of load from the start, VOUT is within 15 mV of 1.2 V 408.7 us after the end of the
  ramp, against the specification's 500 us, so a first edge up to about 80 us later would still meet the limit.
  That was not simulated. With every res_xhigh_po 10% long it takes 413.3 us (``make crossings``).

You should therefore release RST_N so that the first rising edge of CLK after the release comes 41 us to 49 us
after the end of the supply ramp. Other release times were not simulated.

VOUT rises by at most 50.2 mV above 1.2 V when the loop closes (ff_1v95_70C with 1 uA of load from the start),
and by at most 33.1 mV at tt_1v80_27C and 33.8 mV at ss_1v50_0C. With 50 uA of load the overshoot is at most
21.1 mV (ss_1v50_0C), and over eight mismatch samples at each corner at most 27.2 mV (the run of the table in
Results, and Design notes, sections ldo_pass and Start-up and the hand-over). Circuits in the retention domain
must tolerate this level.

.. figure:: calibration.png
   :alt: VIN, VOUT, CAL, DONE and the trim code during start-up

   Start-up and calibration at tt_1v80_27C with 50 uA of load, then 1 uA from 650 us and VIN moved to 1.5 V at
   850 us. The dotted line marks DONE, at 396.8 us, and the search ends at code 31. VOUT is within 15 mV of
   1.2 V 389.2 us after the end of the ramp. The spike of the trim code at the first decision lasts under 1 ns,
   while T4 rises and T5 falls. Drawn by ``doc/plots/calibration.py``
   (``make plots``) from a rerun of the calibration testbench through ``signoff sim``, nominal sample, extracted
   ldo_erramp, ldo_pass and ldo_divider with the other blocks as schematics.

Reset and re-calibration
------------------------

You can pull RST_N low at any time after DONE, for example to trim again after a large change of temperature.
While RST_N is low, the logic holds CAL high and TRIM at 32, as at the start of a search, so the pass gate is
pulled to VSS and VOUT is no longer regulated. VOUT leaves the 15 mV band about 0.06 us after RST_N falls at 50 uA
and within 1.6 us at 1 uA, and falls to the native follower's off level, which depends on the load and the corner
(table below). At 1 uA it takes about 100 us to get there, since only the load discharges the 100 pF.

The release of RST_N starts a whole calibration again, exactly as at start-up, with VOUT at the off level. DONE
rises 335.4 us after the release. VOUT then rises to at most 50 mV above 1.2 V, as it does at start-up, and settles
within 15 mV of 1.2 V. The retention domain is therefore without its supply from RST_N falling until 357 us to
398 us after the release, and circuits in it cannot be relied on to keep their state across a re-calibration.

============== ======== ==================== ==================== ================= =========
Corner         Load     VOUT with RST_N low  Back within 15 mV    Peak VOUT after   Trim code
                                             after the release    the release
============== ======== ==================== ==================== ================= =========
tt 1.8 V 27 C  50 uA    0.287 V              369.2 us             1.215 V           31
tt 1.8 V 27 C  1 uA     0.417 V              373.3 us             1.233 V           31
ss 1.5 V 0 C   50 uA    0.200 V              382.6 us             1.221 V           30
ss 1.5 V 0 C   1 uA     0.316 V              397.3 us             1.234 V           30
ff 1.95 V 70 C 50 uA    0.404 V              357.5 us             1.204 V           32
ff 1.95 V 70 C 1 uA     0.553 V              364.1 us             1.250 V           32
============== ======== ==================== ==================== ================= =========

The figures come from one run of ``signoff sim bench/recalibration.toml recalibration -j 2``, the command that
``make recalibration`` runs, on 2026-12-24, on the circuits of the commit "Shorten the brown-out bench: a 10 us
optran step and a narrower 1 mV window": extracted ldo_erramp, the other blocks as schematics, the logic
co-simulated in Icarus, nominal sample. In that testbench the load is held constant, the first calibration ends as
in the calibration testbench, and RST_N falls at 611 us, 214 us after DONE. VOUT with RST_N low is its average
over the last 20 us of the 305 us that RST_N stays low. RST_N is then released 0.3 us after a rising edge of CLK,
so the logic first samples it 30.2 us later, the longest wait that a release can meet. With a release just before
a rising edge, every time measured from the release is up to 30.5 us shorter. Each re-calibration found the same
code as the first calibration at its corner. The case at tt_1v80_27C and 50 uA comes from a second run of that
case alone, after the testbench's output precision was raised, because the first run wrote two time points that
printed as equal and its measure refused the file. Rerun ``make recalibration`` (about 6 minutes) after any change
to the circuits.

Brown-out flag
--------------

BOD rises when VIN falls below about 1.39 V and falls again when VIN rises above about 1.42 V, so that it warns
the processor while VOUT is still within 15 mV of 1.2 V and clears inside the specified supply range. The flag
compares a tap of a res_xhigh_po divider on VIN with VREF, so its thresholds follow VREF, and a switched segment
of the divider gives it about 30 mV of hysteresis. It draws 27.4 nA at tt_1v80_27C, which the quiescent current
includes. The flag is not part of the calibration, and the logic does not read it.

========================================= ============ ============ ============
Figure                                    tt 1.8 V     ss 1.5 V     ff 1.95 V
                                          27 C         0 C          70 C
========================================= ============ ============ ============
Falling threshold, nominal                1.3915 V     1.3915 V     1.3915 V
Rising threshold (release), nominal       1.4215 V     1.4215 V     1.4215 V
Hysteresis, nominal                       30 mV        30 mV        30 mV
Falling threshold, 30 samples, mean        1.3910 V     1.3910 V     1.3912 V
Falling threshold, 30 samples, sigma       8.8 mV       9.1 mV       8.7 mV
Rising threshold, 30 samples, mean         1.4216 V     1.4215 V     1.4218 V
Rising threshold, 30 samples, sigma        9.1 mV       9.3 mV       9.0 mV
Hysteresis, 30 samples                    30 to 32 mV  30 to 32 mV  30 to 32 mV
Current of the flag, BOD low              27.4 nA      20.9 nA      34.5 nA
========================================= ============ ============ ============

The thresholds are static: they come from sweeps of VIN through the flag and its bias with BOD held in each
state, read where the held state stops being stable (Design notes, Testbenches). The spread comes from
``make brownout-spread``, 30 fixed-seed mismatch samples at each corner, run on 2026-12-24 on the circuits of this
release. At 3 sigma the falling threshold stays within 1.364 V to 1.418 V and the release within 1.394 V to
1.449 V, a spread of at most 28 mV at VIN against the 50 mV allowed. The flag's current
comes from a transient of the flag and its bias alone, run before the divider's 45 units were joined into ten
segments of the same total resistance. All figures are from the schematic.

The flag is slow against a moving supply. With VIN falling at 0.1 mV/us it rises 14 mV below its static
threshold, at 1 mV/us 65 mV below, and at 2 mV/us in the brown-out testbench at about 1.29 V, still about 90 mV
above the level at which VOUT leaves its band (tt_1v80_27C). If your supply can fall faster, allow for that
delay. During the start-up ramp BOD follows VIN from VIN = 1.0 V, because a comparator whose bias is not up yet
holds the flag high, and it falls once the bias is up and VIN is above the release threshold. In the
calibration testbench BOD is low for good 51.6 us after the end of the 50 us ramp at tt_1v80_27C, 96.1 us at
ss_1v50_0C and 23.6 us at ff_1v95_70C, and stays low through the move of VIN to the far end of its range. At
ss_1v50_0C the shared bias comes up about 100 us after the ramp, so that corner has only a few microseconds to
spare against 100 us.

The reference input
-------------------

VREF drives only gates: the INP side of the amplifier's input pair, during calibration the INN side through a
0.42 um by 1 um NMOS switch, and one 32 um2 input device of the brown-out flag. Before the flag was added it sank
under 2 pA and presented about 0.14 pF at 10 kHz in closed loop. Those two figures were not rerun with the flag.

When the calibration ends, INN moves from VREF to FB, and the amplifier's tail couples a dip into VREF through the
INP side's gate capacitance. With the testbench's 100 kOhm and 1 pF source the dip is 62 mV deep 24 ns after CAL
falls and draws 0.34 pC, which VREF gives back over the next 15 us while it sits up to 2.5 mV high. It is within
1 mV of 0.6 V for good 18.7 us after CAL falls (calibration testbench at tt_1v80_27C with 50 uA, extracted
amplifier, the flag's input on VREF, one run of ``signoff sim``). If you share the reference with other blocks,
it must absorb that charge. The brown-out flag's input is a gate too. The INN switches break before they make on
both edges of CAL, so VREF and FB are not joined.

Results
-------

The figures in the table come from one whole sign-off run (``signoff run`` on each of the four configurations
through ``.ci/run`` on a fresh clone) on 2026-12-24, at the commit "Give the calibration and load-step decks their longest step, take the operating points of the trim drift and brown-out benches in 5 us steps, regenerate the model's record, and read the record test's divider from a test case". Each system testbench in that run
simulates ldo_erramp, ldo_pass and ldo_divider as extracted from their layouts (Magic, capacitance only) and the
other blocks as schematics with estimated wire loads. The calibration testbench
co-simulates the logic in Icarus, and the calibration_cells testbench simulates it as the kit's standard cells in
transistors. Each cell is the worst of the runs at that corner, and the cells marked "samples" are the worst of
the fixed-seed mismatch samples. The limits marked as project rows are the plan's own targets, stricter than the
specification's. Only the model's row compares with the model, and the model's own figures are in Model and
yield below.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 12 12

   * - Figure
     - Limit
     - tt 1.8 V 27 C
     - ss 1.5 V 0 C
     - ff 1.95 V 70 C
     - Testbench
   * - Output error after calibration, mV
     - 15 max
     - 3.32
     - 2.83
     - 3.55
     - calibration
   * - Output error, 8 samples, mV
     - 15 max
     - 4.90
     - 4.98
     - 6.15
     - calibration
   * - Residual input offset, 8 samples, mV
     - 2 max
     - 0.54
     - 0.78
     - 0.51
     - calibration
   * - Residual offset after a 0 C to 70 C swing, 8 samples, mV (project row)
     - 2 max
     - 0.59
     - 0.42
     - 0.53
     - trim_drift
   * - Quiescent current, logic co-simulated, uA
     - 1 max at tt
     - 0.462
     - 0.289
     - 0.673
     - calibration
   * - Quiescent current, logic as transistors, uA (project row)
     - 1 max at tt
     - 0.463
     - 0.290
     - 0.684
     - calibration_cells
   * - Output error, logic as transistors, mV (project row)
     - 15 max
     - 3.32
     - 2.83
     - 3.54
     - calibration_cells
   * - Residual input offset, logic as transistors, mV (project row)
     - 2 max
     - 0.43
     - 0.68
     - 0.12
     - calibration_cells
   * - Final trim code, logic co-simulated and as transistors
     - none
     - 31, 31
     - 30, 30
     - 32, 32
     - calibration, calibration_cells
   * - Search code error, logic as transistors, codes (project row)
     - 0 max
     - 0
     - 0
     - 0
     - calibration_cells
   * - Start-up to within 15 mV, 50 uA, us (project row 450 max)
     - 500 max
     - 389
     - 410
     - 376
     - calibration
   * - Start-up to within 15 mV, 1 uA from the start, us (project rows 500 and 450 max)
     - 500 max
     - 386
     - 412
     - 376
     - calibration
   * - Overshoot after the hand-over, 50 uA and 1 uA, mV (project rows)
     - 60 max
     - 6.0, 25.4
     - 13.1, 26.0
     - -0.5, 40.2
     - calibration
   * - Load-step excursion, 1 to 50 to 1 uA, mV
     - 250 max
     - 153
     - 143
     - 171
     - load_step
   * - Load-step settling to within 10 mV, us (project row 40 max)
     - 50 max
     - 22.8
     - 34.5
     - 18.6
     - load_step
   * - Phase margin, 1 uA and 50 uA, codes 0, 32 and 63, degrees (project row 55 min at ff, 1 uA)
     - 45 min
     - 72.3
     - 84.5
     - 63.9
     - loop
   * - Comparator, 0.1 step after a 16-step swing, CMP off its rail, V (project row)
     - 0.15 max
     - not run
     - 0.0003
     - not run
     - comparator
   * - Model against transistors on the output error, 4 samples, mV
     - 3 max
     - 2.81
     - 2.15
     - 1.86
     - model
   * - Supply rejection at 10 kHz, 50 uA, trim code 32, dB (stretch)
     - 30 min
     - 33.5
     - not run
     - not run
     - psrr
   * - Untrimmed input offset, 8 samples, mV
     - none
     - -1.72 to 0.88
     - not run
     - not run
     - offset
   * - Brown-out: VOUT's drop when BOD rises, 8 samples, mV
     - 15 max
     - -0.24
     - 2.09
     - -0.61
     - brownout
   * - Brown-out: VIN at which BOD falls, 8 samples, V
     - 1.5 max
     - 1.442
     - 1.442
     - 1.442
     - brownout
   * - Brown-out: falling threshold above VOUT's band exit, 8 samples, mV (project row)
     - 50 min
     - 170
     - 151
     - 173
     - brownout
   * - Brown-out: hysteresis, 8 samples, mV (project row)
     - 10 min
     - 30
     - 30
     - 30
     - brownout
   * - Brown-out: BOD's rise above VOUT's band exit, VIN falling at 2 mV/us, mV (project row)
     - 0 min
     - 85.3
     - 54.1
     - 107.7
     - brownout
   * - Brown-out: BOD low for good after the ramp's end, us (project row)
     - 100 max
     - 51.6
     - 96.1
     - 23.6
     - calibration
   * - Brown-out: BOD high from VIN = 1.0 V up to, V (project row)
     - 1.3 min
     - 1.80
     - 1.50
     - 1.95
     - calibration
   * - Trim step between adjacent codes, mV
     - 0 to 1
     - 0.439 to 0.476
     - 0.376 to 0.531
     - 0.460 to 0.484
     - trim_sweep
   * - Phase margin, ldo_pass's own configuration, 1 uA and 50 uA, degrees
     - 45 min
     - 79.2
     - 94.0
     - 71.5
     - loop (ldo_pass)
   * - Output error from the drawn divider's ratio, 8 samples, mV (divider_error_held)
     - 3 max
     - 1.04
     - 1.04
     - 1.04
     - divider

The output error is the largest deviation from 1.2 V at 50 uA, then at 1 uA, then at 1 uA after VIN moves to the
far end of its range. The quiescent current is the supply current less the load, averaged over 100 us at 1 uA
once DONE is high, with the register clock stopped by its clock gate. With the logic co-simulated, only its input
buffers and output drivers draw current. With the logic as transistors, the flow's synthesised netlist is
simulated as the kit's cells, and the logic draws 6.25 nA at tt, which is included. That testbench steps finely
in a window at every clock edge up to DONE, so that ngspice resolves each flop's edges, and reads CMP before each
decision to check the code that the search keeps. For the residual offset after a temperature swing, the trim
code found at 0 C is held at 70 C, and the reverse. The start-up at 1 uA has the light load from the start of the
ramp. The overshoot is the highest VOUT above 1.2 V between the fall of CAL and the load step at 650 us. The trim
step comes from the amplifier's configuration, one transient through all 64 codes with the loop closed at 50 uA,
without mismatch.

The calibration logic's Icarus testbench found 0 failures in its 897 cases and its reset test 0 unknown outputs,
and the stock OpenROAD flow routed the logic with 0 violations and a worst slack of 0.184 ns (hold) over the slow
and fast Liberty corners with a 5% derate.

The run took 1320 s and ended green; a second run of the same circuits on a fresh clone took 1743 s, with the same verdicts and
figures at this table's precision, on a slower machine day (Run times document). ``signoff/ldo.toml``, ``signoff/ldo_erramp.toml`` and
``signoff/ldo_pass.toml`` each ended SIGNOFF PASS: every row was met, the stretch row included, and every planted
fault was caught. ``signoff/ldo_divider.toml``, whose locked limits give the row divider_error its reason, was
run whole on its own on the same circuits (``signoff run``, 2026-12-24) and ended SIGNOFF PASS: divider_error and
the project row divider_error_held, the same figure to the same 3 mV on the same samples, were met at 1.04 mV at
worst, and both planted divider faults were caught. ``signoff/pending`` also lists the project's run-time figure, missed (179.9
core-minutes of simulation against 145, Run times document), a question about the amplifier's cascode bias that
has not been checked, and a project target missed at a crossing outside CI (Crossings document).

Model and yield
~~~~~~~~~~~~~~~

The Python model (model/ldo_model.py) predicts the calibrated output error from the untrimmed offset, the six bit
weights of the DAC, the divider ratio and the load and line terms, and runs the search as the logic does. Its
row holds it against the transistors of the same mismatch sample within 3 mV, and the worst gap in the run above
was 2.81 mV (tt_1v80_27C, sample 3, where the transistors' search ended on code 27 and the model's on 28).

Drawn over 10,000 mismatch seeds (``make model-seeds``, model only, with the block figures of the record that
``make model-record`` wrote on 2026-12-24 from one model-bench run at tt_1v80_27C, the untrimmed-offset sigma of
30 offset-testbench samples (0.85 mV) and the kit's mismatch coefficients for the DAC units and the divider
segments), the output error has a mean of 3.00 mV and a sigma of 0.86 mV, 99.73% of the draws stay below
5.64 mV, and none exceeds 15 mV. The residual offset after a 0 C to 70 C swing is 1.00 mV at 3 sigma, against the
specification's 2 mV. The record carries a digest of the netlists, decks and scripts it came from, and the seed
draw refuses it once any of them changes.

.. figure:: model_output_error.png
   :alt: Distribution of the output error over 10,000 model draws

   Output error after calibration over 10,000 mismatch draws of the model at tt_1v80_27C. Drawn by
   ``model/seeds.py`` (``make model-seeds``); the figures are the model's, not a simulation's.

Output noise
~~~~~~~~~~~~

The output noise, integrated from ngspice's .noise spectrum at tt_1v80_27C, 1 uA and trim code 32, with the
resistors' noise on, is 188 uV rms from 10 Hz to 100 kHz (the model's record, nominal sample). It is an
estimate: ngspice has no periodic noise analysis, its devices are silent in transient, and the calibration logic
is idle in the closed loop that the spectrum describes.

The plots below are from single ``signoff sim`` runs at tt_1v80_27C on the circuits of the table's run, each
rerun with a copy of its deck that writes the waveforms.

.. figure:: load_step.png
   :alt: VOUT during load steps from 1 uA to 50 uA and back

   VOUT during the load steps, 1 uA to 50 uA at 200 us and back at 400 us, each in 100 ns. From 1 uA to 50 uA
   the excursion is 152.7 mV and VOUT is back within 10 mV in 22.8 us. From 50 uA to 1 uA the excursion is
   103.9 mV and the settling 13.5 us. Drawn by ``doc/plots/load_step.py`` (``make plots``) from a rerun of the load_step testbench at tt_1v80_27C, trim code
   32, extracted ldo_erramp, ldo_pass and ldo_divider with the other blocks as schematics.

.. figure:: loop_gain.png
   :alt: Loop gain and phase at 1 uA and 50 uA

   Loop gain and phase at trim code 32, 1 uA and 50 uA of load. The dotted lines mark the unity-gain
   frequencies. At 1 uA the phase margin is 72.3 degrees at 33.4 kHz, and at 50 uA 96.1 degrees at 42.5 kHz.
   Drawn by ``doc/plots/loop_gain.py`` (``make plots``) from a rerun of the loop testbench at tt_1v80_27C,
   extracted ldo_erramp, ldo_pass and ldo_divider with the other blocks as schematics.

.. figure:: psrr.png
   :alt: Supply rejection from VIN to VOUT at 50 uA

   Supply rejection from VIN to VOUT at 50 uA: 33.49 dB at 10 kHz, against the stretch row's 30 dB. Drawn by
   ``doc/plots/psrr.py`` (``make plots``) from a rerun of the psrr testbench at tt_1v80_27C, trim code 32,
   extracted ldo_erramp, ldo_pass and ldo_divider with the other blocks as schematics. The rejection depends on
   the trim code, and only code 32 was simulated.

Layout
------

.. figure:: ldo_erramp_layout.png
   :alt: Layout of ldo_erramp

   ldo_erramp as drawn by ``layout/ldo_erramp.py`` and rendered by ``layout/render.py`` (``make png``), 232 um by
   156 um. Left: the lvt input pair as a cross-quad in its own n-well at TAIL. Centre: the met3 spines. Right,
   from the bottom: the trim DAC array in its ring of dummies, the steering switches, the NMOS mirrors and the
   PMOS mirrors.

.. figure:: ldo_pass_layout.png
   :alt: Layout of ldo_pass

   ldo_pass as drawn by ``layout/ldo_pass.py``, 86 um by 58 um. Bottom left: the thirty fingers of the native
   follower in their thick-oxide area, with the gate strap below them and the drain and source straps across
   them. Bottom right: the compensation resistor in four segments. Top: the two MIM units on one met3 plate.

.. figure:: ldo_divider_layout.png
   :alt: Layout of ldo_divider

   ldo_divider as drawn by ``layout/ldo_divider.py``, 80 um by 279 um. Bottom: the 24 resistor segments of the
   two legs, each folded once, interleaved in one row with a folded dummy at each end, and their joins on met2
   above them. Top: the upper and lower MIM capacitors.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 12 8 20 20

   * - Block
     - Size and area
     - Devices extracted
     - DRC
     - LVS
     - Own row, worst
     - Verdict of its configuration
   * - ldo_erramp
     - 232 um by 156 um, 36,219 um2
     - 244
     - 0 errors
     - match
     - trim_step 0.376 mV to 0.531 mV (0 to 1)
     - SIGNOFF PASS; dac_wrong_half caught
   * - ldo_pass
     - 86.4 um by 57.8 um, 5,000 um2
     - 36 (30 fingers, 4 resistor segments, 2 MIM units)
     - 0 errors
     - match
     - pass_phase_margin 71.5 degrees at ff_1v95_70C, 1 uA (45 min)
     - SIGNOFF PASS; cc_wrong_node caught
   * - ldo_divider
     - 80.4 um by 278.6 um, 22,405 um2
     - 28 (24 segments, 2 dummies, 2 MIM units)
     - 0 errors
     - match
     - divider_error and divider_error_held 1.04 mV (3 max)
     - SIGNOFF PASS in its rerun alone; divider_short caught

The figures are from the whole sign-off run of the Results section: DRC in the kit's KLayout deck and Magic's
full rules, LVS by Magic and netgen, the rows simulated on the extracted layout.

The other blocks (ldo_bias, ldo_calsw, ldo_sense and ldo_brownout) are schematics.

Known limits
------------

Temperature coefficient of res_xhigh_po
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice drops the temperature coefficient of res_xhigh_po, because the kit models its body as a voltage-dependent
resistor, which ngspice turns into a behavioural source. The kit means the resistor to be about 6% higher at 0 C
and 10% lower at 70 C than ngspice gives, so all figures above have the bias resistor and the divider at their
nominal resistance at 0 C and 70 C. The divider's ratio does not depend on it, since both legs move together, but
the bias current and with it the loop's bandwidth do.

In its place, each block's shortest testbench was run with every res_xhigh_po 10% long and 10% short at
ss_1v50_0C and ff_1v95_70C (``signoff run bench/crossings.toml --only spec -j 6``, the command of ``make
crossings``, on 2026-12-24, on the circuits of the table's run, with ldo_erramp, ldo_pass and ldo_divider
extracted). Every row of the specification was met. The lost coefficient moves the resistor the way of the long
case at 0 C and the short case at 70 C, and there the least margins were a start-up of 416.4 us at ss_1v50_0C
with 1 uA from the start, a load-step settling of 37.8 us at ss_1v50_0C and a phase margin of 62.9 degrees at
ff_1v95_70C and 1 uA. VOUT rose at most 49.9 mV above 1.2 V after the hand-over, at ff_1v95_70C with 1 uA and the
resistors short. One of the project's own targets was missed there: BOD stayed high until 105.1 us after the ramp
at ss_1v50_0C with the resistors long, against 100 us. The Crossings document gives every case.
