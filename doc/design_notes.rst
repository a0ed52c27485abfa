Design notes
============

Each block keeps here the failures met while it was designed, with their cause and fix, and the figures that its
own test decks gave. The decks were scratch runs of one block at a time, so the figures are from the schematic
at the corner named, and they are superseded by the sign-off benches wherever those print the same figure.

The sections below follow the blocks. Each block's failures are under its own "Failures met" heading.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Section
     - What you find there
   * - `ldo_bias and ldo_erramp`_
     - The amplifier's topology and block figures, its failures, the comparator memory after a swing and the
       mirror equaliser that cures it
   * - `Margin at the corners`_
     - Load-step settling, start-up and the hand-over with their recorded attempts, the untrimmed offset and the
       supply rejection
   * - `ldo_erramp layout`_
     - Floorplan, matching, layout failures, the extracted amplifier in the system benches and its sign-off
   * - `ldo_pass`_, `ldo_divider`_, `ldo_calsw`_, `ldo_sense`_
     - Each block's sizes, figures and failures
   * - `ldo_brownout`_
     - The brown-out flag, its thresholds, spread, start-up and current, how its bench finds the thresholds,
       and its failures
   * - `Testbenches`_
     - How the benches load and drive each block
   * - `ldo_cal in the system benches`_
     - The logic co-simulated and as transistors, the transistor view's time steps and checks, the re-calibration
       and their failures
   * - `Calibration logic`_
     - The logic bench, the reset test and the flow
   * - `Operating points`_
     - The transient operating point that the benches share
   * - `Model`_
     - The model bench, its agreement with the transistors, the record and its digest, the seed draw and the
       planted divider fault

ldo_bias and ldo_erramp
-----------------------

The bias is eight res_xhigh_po segments (37 MOhm in all) into a diode-connected nfet_01v8, which also sets the
DAC unit current, and a PMOS diode branch for the tail and cascode bias. A resistor into a diode has no
zero-current state, so no start-up circuit is used.

The OTA has an lvt PMOS input pair of 560 um2 per side (four fingers of 35 um by 4 um), a tail of 80 nA, mirrors
of ratio 3 into cascoded outputs, and a class-AB boost. The boost rectifies the difference between a copy of each
input-pair load current and a copy of the output pull-up current and feeds it back with a loop gain of 8/15, so
that the output current grows about twofold only when the amplifier is far from balance. Its own diodes and
copies are quarter-area units (1 um by 4 um NMOS, 2 um by 4 um PMOS), so that it lets go within a few
microseconds once the input pair is back near balance. While EQ is high, an NMOS switch (XMEQ) joins DP and
DN, so every search decision starts from the same mirror state. EQ comes from ldo_sense and is high only while
both PRESET and CAL are. The trim DAC has 63 units and one balancing unit
of 26 um2 each, mirrored from the bias diode and steered by long switches.

=========== ========================================================================
Port        Use
=========== ========================================================================
VIN, VSS    supply
NBIAS       bias diode gate from ldo_bias, sets the DAC unit
PBIAS       PMOS bias from ldo_bias, sets the tail and the cascode bias
INP, INN    inputs (REF, and REF or FB)
OUT         output, to GATE in closed loop and to SENSE during the search
T0 to T5    trim code, offset binary, 32 is no trim
EQ          high while the sense stage is preset during the search, joins DP and DN
=========== ========================================================================

Block figures of the first amplifier (140 um2 input devices, 1 um by 8 um NMOS and 2 um by 8 um PMOS mirror units)
with OUT held at 1.1 V by a servo and 14 pF on OUT, trim code 32:

=========================== ============= ============ ==============
Figure                      tt 1.8 V 27 C ss 1.5 V 0 C ff 1.95 V 70 C
=========================== ============= ============ ==============
Bias and OTA supply current 413 nA        289 nA       501 nA
DC gain                     66.9 dB       64.3 dB      67.4 dB
Unity-gain frequency, 14 pF 29.2 kHz      22.2 kHz     32.0 kHz
DAC step at code 32 to 33   0.465 mV      0.462 mV     0.477 mV
DAC range, code 0 and 63    +14.8/-14.6   +14.6/-14.7  +15.3/-14.8
Peak output current up/down 669/513 nA    438/350 nA   837/602 nA
=========================== ============= ============ ==============

The ss runs used the kit's ss section, whose resistors are nominal. The sign-off slow corner also moves the
resistors high, which lowers the bias by about another 10%.

Failures met
~~~~~~~~~~~~

* The first operating point latched with OUT at VIN and 11.8 uA of supply current. The boost's positive feedback
  had a loop gain above one because its current copies were narrow devices with thresholds unlike the 8 um
  devices they copied. Every copy and boost device is now built from identical repeated unit cells.
* The DC gain was 47.8 dB, since the NMOS mirrors have an Early voltage of only about 11 V at any length from
  8 um to 20 um. Both output mirrors are cascoded, which gives 67 dB.
* A pfet_01v8 input pair needs 0.81 V of source-to-gate voltage at ss 0 C, which leaves the tail source under
  0.1 V at a 1.5 V supply. The pair is pfet_01v8_lvt with its well at the tail, and its area is doubled to 140
  um2 because lvt matches worse (about 1.3 mV for the pair).
* nfet_01v8 has no model above L = 20 um in this kit ("could not find a valid modelname"), so the DAC units
  are w = 1.3 um, l = 20 um.
* The DAC step was 0.6 mV with 0.276 nA units, because the lvt pair's gm is lower than planned (0.93 uS at
  40 nA, n about 1.65). The bias diode was widened so that the unit is about 0.21 nA and the step 0.45 mV to
  0.48 mV.
* The whole-circuit calibration bench failed its first operating point at ss_1v50_0C (VIN = 0 at t = 0):
  gmin and source stepping failed with a singular matrix. The cause was the cascode bias diode XMCD, w =
  0.42 um, l = 20 um, whose model bin has a negative Pclm at ss (ngspice stops on it unless model checks are
  off). It is now w = 0.6 um in a sound bin, which lowers VCN by about 9 mV at 10 nA (scratch DC run of the
  diode alone), and the amplifier and the whole regulator then solve at VIN = 0 at ss 0 C. A scratch check of
  every transistor size in netlist/ and bench/ at tt, ss and ff found no other model-check failure.
* With OUT 150 mV below VIN the gain falls to 45 dB to 47 dB, since the PMOS output leaves saturation. At the
  closed-loop level (OUT 1.05 V to 1.15 V) it is 64 dB to 67 dB. This stays open for the corner work.
* Used as comparator at ss_1v50_0C, the amplifier with the frozen sizes resolves an input 0.1 trim step from
  balance when it is settled, but not right after a decision 16 steps the other way (comparator bench from the
  settled operating point, commit 92772d8). On the schematic, settled, SENSE moves +7.4 mV and -10.3 mV for +0.1
  and -0.1 step in the 15.26 us after PRESET falls. After a decision at code 48 the +0.1 step gives -8.3 mV, and
  after one at code 16 the -0.1 step gives +3.4 mV, so CMP lands at the wrong rail in both. Scratch copies of the
  deck, on the same amplifier with the earlier pass device, gave the figures that follow. The same swings made by
  the input instead of the code give -3.5 mV and +4.1 mV, so the memory is mostly in the amplifier and not in the
  DAC switching. When PRESET falls, the boost nodes are still off their rest level (RU 0.029 V after the downward
  swing and 0.046 V after the upward one, against 0.034 V), which was first read as the boost loop carrying the
  swing through the 15 us preset. One cycle later the excursion is back within 0.6 mV of its settled value. With
  8 steps the other way the +0.1 step still fails (-0.3 mV) and the -0.1 step resolves (-9.4 mV), and with 4 steps
  or fewer both resolve. A wrong decision 0.1 step from balance moves the final code by one step at most. With the extracted amplifier
  (commit 6ed176a) the settled decisions give +4.2 mV and -5.2 mV, still at the right rail, and the decisions
  after the swing give -64.4 mV and +21.4 mV, a memory of about 1.5 steps after the downward swing and 0.6 step
  after the upward one. In the calibration bench with one settle cycle the search at ss_1v50_0C also started
  before the amplifier had settled, which the section on the extracted amplifier in the system benches describes.
  The section that follows shows that the boost carries no current in these decisions, records three attempts
  at the real cause, and gives the fix: the mirror nodes are equalised during the preset, and OUT follows SENSE
  through a wider switch.
* A run of the comparator deck from the supply ramp put the balance 0.05 mV (0.12 step) higher, in decisions
  180 us to 300 us after the ramp began, than a run from the settled operating point. The calibration made its
  first search decisions in that window while the search followed a single settle cycle.

Comparator memory after a swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written waveforms of the comparator deck at ss_1v50_0C on the schematic (commit 6a11e5f) show that the boost is
never on in these decisions. Through the swing and the preset XMBU1 carries at most 27 fA and XMBD1 nothing
measurable. At rest the sink at RU exceeds its source by about 30% and the source at RD exceeds its sink by about
50%, while the decision 16 steps away moves each input-pair load by only about 10% (5.77 nA and 4.76 nA a unit
against 5.31 nA). RU and RD do drift (0.02 V to 0.06 V and 1.46 V to 1.48 V), but their memory cannot reach OUT.
The memory is in the mirror nodes, which carry 21 nA (DP, DN) and 61 nA (PU) at this corner under large gates.
PU settles with a time constant of about 3.3 us and DN of about 2 us, and DP has a tail of 10 us or more. At the
end of the preset after the decision at code 48, the pull-up is 0.28 nA low and the pull-down 0.13 nA high,
against 0.07 nA to 0.09 nA of output current from the 0.1 step input, so CMP takes the previous decision's side.

A lower loop gain of the boost, a larger rest offset at RU and RD, a reset switch on RU and RD, or more current in
the boost reference branches cannot change a current that is already zero, so the three attempts shorten the
mirror units instead. Each keeps W/L and the unit count, so the currents and bias points stay where they are and
only the gate area falls. The PMOS change covers every PMOS unit of the PU mirror and the boost (XMPD, XMPO,
XMRUP, XMRDP, XMRDD, XMBD), because the boost copies must stay identical unit cells. Each attempt was a scratch
copy of the amplifier netlist, run with `signoff sim` on the schematic of commit 6a11e5f, and each figure comes
from a single run of the nominal sample. SENSE gives the excursion after the swing for the +0.1 and -0.1 step,
which must be positive and negative. The after and settled columns are cmp_error_after_v and cmp_error_v at
ss_1v50_0C, iq_ua is at tt_1v80_27C, pm_deg is the worst of codes 0, 32 and 63 at ff_1v95_70C and 1 uA, and
settle_us is at ss_1v50_0C. The last column is the untrimmed offset sigma scaled by area from the table under
Untrimmed offset, an estimate that was not simulated.

====================================== ============ ======== ======== ===== ======= ========= =========
Mirror units                           SENSE, mV    after    settled  iq_ua pm_deg  settle_us sigma, mV
====================================== ============ ======== ======== ===== ======= ========= =========
As drawn: PMOS 4 x 8 um, NMOS 2 x 8 um -7.84/+3.39  1.5 V    0.0002 V 0.439 55.2    34.6 us   1.17
1. PMOS 2 x 4 um                       +4.24/-0.82  0.0001 V 0.0002 V 0.439 58.8    35.8 us   1.41
2. PMOS 4 x 4 um                       +3.53/-0.05  1.5 V    0.0002 V 0.439 not run not run   1.26
3. PMOS 2 x 4 um, NMOS 1 x 4 um        +7.79/-11.69 0.0002 V 0.0002 V 0.436 65.5    36.1 us   2.05
====================================== ============ ======== ======== ===== ======= ========= =========

Attempt 1 meets comparator_after_swing on the schematic without breaking any row that was run, but its -0.1 step
resolves by only 0.8 mV of SENSE, while the extracted amplifier had two to four times the schematic's memory.
Attempt 2, with half the area of the PMOS units, fixes the +0.1 step and leaves the -0.1 step at the trip point,
where CMP falls on the wrong rail. Attempt 3 removes the memory, since each decision after the swing is within
0.6 mV of the settled one, and it gains 10 degrees of phase margin. Its cost is matching. At 3 sigma the
estimated drift across the temperature swing with the 1 mV static budget gives 2.6 mV of residual offset for
attempt 3 and 2.1 mV for attempt 1, against the specification's 2 mV and 1.9 mV as drawn. None of the attempts
is in the netlist, because the layout must be redrawn for any of them. The offset and trim_drift benches with
mismatch samples, the model at 3 sigma, and the comparator bench on an extracted layout were not run for them.

Three levers were weighed against the 103 us that the 450 us start-up target leaves after DONE. Shorter mirror
units cost matching, as above, and the layout. A redundant decision of sub-binary weight costs a 30.5 us clock
period unless it also removes a settle cycle, and it changes the logic. A reset of the mirror nodes during the
preset costs no time, since the preset is already there, one 0.42 um by 1 um switch, a kit nor2 in ldo_sense
and an EQ port on the amplifier. The reset was chosen. XMEQ joins DP and DN while EQ is high, so the input pair's current splits
evenly between the two loads and PU is driven by their mean, whatever the last decision was. It is open in
closed loop, where DP and DN differ by millivolts, so its leakage has nothing to drive. The untrimmed offset,
trim drift and calibration rows over their samples (under Margin at the corners) include its off state at
ff_1v95_70C.

The runs below are `signoff sim` runs of the comparator bench at ss_1v50_0C, nominal sample. All have the
quarter-area boost units described under Margin at the corners, the first four with ten boost copies and an
earlier compensation, and the last one the design as built. SENSE gives the excursion for the +0.1 and -0.1 step.

================================================ ================ ================ ==========
Change                                           SENSE settled    SENSE after      after
================================================ ================ ================ ==========
XMEQ, schematic amplifier                        +5.37/-8.79 mV   +5.90/-7.73 mV   0.0003 V
XMEQ, extracted amplifier                        +4.24/-4.73 mV   -11.70/-4.18 mV  1.5 V
XMEQ, sense switch 0.84 um by 0.5 um, extracted  +4.22/-4.40 mV   +2.84/-5.54 mV   0.0003 V
XMEQ, sense switch 1.5 um by 0.5 um, extracted   +4.21/-4.36 mV   +2.77/-5.62 mV   0.0003 V
As built, extracted                              +4.30/-4.40 mV   +2.89/-5.69 mV   0.0003 V
================================================ ================ ================ ==========

With XMEQ alone the extracted amplifier still failed the +0.1 step. A written waveform of that decision showed
that DP, DN and PU were back at their settled levels by the end of the preset, but OUT was not: after the
decision at code 48 SENSE fell to 0.47 V, and in the next preset the sense stage pulled SENSE back to its trip
point within 2 us, while OUT came up only from 0.80 V to 0.92 V through the 0.42 um by 2 um sense switch in
ldo_calsw. When PRESET fell, OUT and SENSE shared charge and SENSE started 20 mV low. The sense switch is now
0.84 um by 0.5 um, and a wider one gained nothing. Whether the wider switch alone, without XMEQ, would meet the
row on the extracted amplifier is not known: that run (PRESET of the amplifier tied low in a scratch copy of the
deck) was void, since its operating point printed the kit's square-root error in a divider segment, and it was
not repeated.

At tt_1v80_27C and ff_1v95_70C the bench, which holds no row there, gives +6.11/-5.98 mV and +7.97/-7.97 mV
settled and +5.89/-6.21 mV and +7.98/-7.99 mV after the swing, so the charge that XMEQ injects when PRESET falls
moves no decision at the fast corner either.

XMEQ was first driven by PRESET alone. A run of the calibration_cells bench at tt_1v80_27C (logic as transistors,
`signoff sim`) then ended with PRESET high after DONE, as that view's flops can land in a wrong state (see ldo_cal
in the system benches), and XMEQ held DP and DN together in closed loop: VOUT stayed near 0.25 V. A kit nor2 in
ldo_sense now forms EQ from PRESETB and CALB, so XMEQ is open whenever CAL is low, whatever PRESET does. The
comparator, calibration and loop figures did not move with it (ss_1v50_0C, extracted amplifier, nominal sample).
That transistor run came before the transistor view's fine-step windows. With them, and with EQ formed from
PRESET and CAL, the view calibrates at every corner (whole sign-off run of the
merged circuits).

Margin at the corners
---------------------

The figures in this section come from single `signoff sim` runs of the schematic at one corner, nominal sample
unless a sample count is given. The whole sign-off run behind the README supersedes them.

Load-step settling
~~~~~~~~~~~~~~~~~~

The recovery after a load step is a plain exponential set by the loop's crossover at the lowest bias, so the
crossover at ss_1v50_0C was raised, with the light load at ff_1v95_70C (output pole near 44 kHz) as the limit.
The limit is 40 us at ss_1v50_0C, and under 50 us with the bias resistor 10% long.

========================================================= ============= =====================
Attempt                                                   settle_us, ss pm_deg, ff, 1 uA
========================================================= ============= =====================
First landing, four 42 um MIM units (14.2 pF)             46.5 us       64.5 (inductor break)
Three 42 um units (10.6 pF), first amplifier              35.9 us       57.7 (inductor break)
Three units, 3 x 8 um NMOS and 4 x 8 um PMOS mirror units 34.0 us       49.1
Same with 2 x 8 um NMOS units and three 44 um MIM units   39.5 us       54.9
Same with the divider flattened for the input pair        36.1 us       52.8
Divider trimmed for no charge step, three 42 um units     35.5 us       52.4
Same with the pass device at w = 300 um, l = 0.59 um      34.6 us       55.2
========================================================= ============= =====================

With the extracted amplifier the whole sign-off run gives 33.7 us at ss_1v50_0C (40.8 us at tt_1v80_27C) and a
phase margin of 50.0 degrees at ff_1v95_70C, 1 uA, so the extracted wiring on the mirror nodes costs about
5 degrees there and the plan's 55 degree target is met on the schematic only.

With the bias resistor 10% long (its eight segments at l = 693 um in a copy of the run deck), settle_us at
ss_1v50_0C is 37.7 us, and 31.5 us with it 10% short. At tt and ff the settling is 34.2 us and 32.6 us.

In the crossings the recovery from the 50 uA to 1 uA edge rang, and settling took up to 48.1 us
(ff_1v95_70C_rc_high). The plan's targets are now 55 degrees at ff_1v95_70C, 1 uA, with the amplifier
extracted, and 40 us at every crossing. The compensation is now a res_xhigh_po resistor in series with the MIM
units (ldo_pass). Its zero lifts the phase near the output pole, and the loop gain above the zero flattens at
Gm R times the feedback, so the crossover moves up. The resistor also slows the small-signal recovery, since
the closed-loop pole moves to C (1 + Gm R beta) / (Gm beta), so fewer capacitor units are used with it. The
choice of R and C was set together with the start-up overshoot below. The runs are `signoff sim` on the
extracted amplifier, except the first row, which comes from an earlier whole sign-off run and a written
waveform of its calibration run. The boost column gives its copies: the first boost had ten 2 um by
8 um units, and the quarter-area units are described under Start-up and the hand-over.

========================= =============== ========= ============= =========== ===========
Compensation              Boost           settle_us pm_deg, ff,   startup_us  overshoot_mv
                                          ss        1 uA          ss, 1 uA    ss, 1 uA
========================= =============== ========= ============= =========== ===========
10.6 pF, no resistor      first           33.7      50.0          491.9       175
10.6 pF, 0.15 MOhm        first           not run   57.9          not run     not run
10.6 pF, 0.3 MOhm         first           not run   65.1          not run     not run
10.6 pF, 0.6 MOhm         first           not run   77.1          446.1       95.8
7.1 pF, 0.3 MOhm          first           not run   50.4          459.4       165.9
7.1 pF, 0.6 MOhm          first           26.9      60.7          432.0       136.8
3.55 pF, 0.9 MOhm         first           not run   35.7          not run     not run
10.6 pF, 0.6 MOhm         quarter, ten    not run   77.0          415.6       61.7
10.6 pF, 0.9 MOhm         quarter, ten    46.7      not run       420.4       40.5
10.6 pF, 1.2 MOhm         quarter, ten    49.5      not run       418.1       23.6
7.1 pF, 0.9 MOhm          quarter, ten    29.7      not run       400.2       78.7
7.1 pF, 1.2 MOhm          quarter, ten    31.9      not run       410.0       63.1
7.1 pF, 1.5 MOhm          quarter, ten    not run   not run       407.1       49.9
7.1 pF, 1.2 MOhm          quarter, eight  not run   not run       413.3       39.0
7.1 pF, 1.5 MOhm          quarter, eight  33.6      57.7          411.6       26.0
7.1 pF, 1.2 MOhm (built)  quarter, eight  32.8      62.6          408.7       33.8
========================= =============== ========= ============= =========== ===========

Every row but the last has the pass device at l = 0.59 um. The last row is the design as built, with the pass
device at l = 0.5 um, from the whole sign-off run behind the README. The move to 0.5 um and the resistor's
change from 1.5 MOhm to 1.2 MOhm are described under ldo_pass.

The last two columns come from the calibration bench at ss_1v50_0C with 1 uA from the start.
In the crossings of `bench/crossings.toml`, run with the pass device at l = 0.59 um and 1.5 MOhm, the design
settled within 36.7 us (ss_1v50_0C_res_long), and the worst excursion was 159.8 mV:

======================== ========= ============
Crossing                 settle_us excursion_mv
======================== ========= ============
ss_1v50_0C               33.6      131.2
ff_1v50_70C              21.7      158.1
ss_1v50_0C_rc_low        19.3      130.3
ff_1v95_70C_rc_high      28.7      159.3
ff_1v95_70C              16.7      158.2
ss_1v50_0C_res_long      36.7      132.5
ss_1v50_0C_res_short     30.4      129.8
ff_1v95_70C_res_long     18.3      159.8
ff_1v95_70C_res_short    16.1      156.2
======================== ========= ============

At the sign-off corners the settling is 33.6 us (ss_1v50_0C), 23.3 us (tt_1v80_27C) and 16.7 us (ff_1v95_70C).
The phase margin over trim codes 0, 32 and 63 is at least 57.7 degrees at ff_1v95_70C, 64.5 at tt_1v80_27C and
83.8 at ss_1v50_0C with 1 uA, and at least 83.2 degrees with 50 uA. The crossover at 1 uA is now 23 kHz to
53 kHz, against 19 kHz at ff_1v95_70C before. The crossings file has no skewed corners, so a scratch copy of it
with sf_1v50_0C and fs_1v50_0C added (res and cap high) was run for the load step and the loop: settling 34.0 us
and 34.8 us (47.2 us at sf_1v50_0C before), and at least 79.8 degrees of phase margin. The calibration with
1 uA from the start gave 408.5 us and 32.0 mV at sf_1v50_0C, and 410.6 us and 25.2 mV at fs_1v50_0C.

Start-up and the hand-over
~~~~~~~~~~~~~~~~~~~~~~~~~~

DONE and the fall of CAL come 396.7 us into the calibration bench, so the 450 us start-up target leaves 103 us
for the hand-over. Before the change, GATE slewed from 0 V to its working level in about 70 us at ss_1v50_0C
with 1 uA, and VOUT then overshot to 1.375 V and took another 60 us to come back into the 15 mV band. The row
startup_overshoot holds the highest VOUT between the fall of CAL and the load step at 650 us, less 1.2 V, at
60 mV at both start-up loads.

Written waveforms of the calibration bench at ss_1v50_0C and ff_1v95_70C with 1 uA (scratch reruns of the run
decks, extracted amplifier) show three delays after FB crosses REF. DP, starved through the slew, must recharge
the gates of its eighteen mirror units before the pull-down returns, which takes 5 us to 12 us. The boost node
RU, fed by its own positive feedback, holds PU low until its large gates discharge, which took 15 us with the
2 um by 8 um units. Meanwhile the amplifier keeps 250 nA (ss) to 420 nA (ff) flowing into the compensation, so
GATE runs on past its level. Three changes remove most of it:

* The boost's diodes and copies are quarter-area units, so RU and RD let go about four times faster. On the
  amplifier's schematic at ss_1v50_0C, 1 uA, this alone took the overshoot from 60.7 mV to 27.1 mV and the
  start-up from 424.7 us to 399.5 us.
* The resistor in series with the compensation moves GATE back by I R as soon as the amplifier current falls,
  without waiting for the capacitor.
* The boost loop gain is 8/15 instead of 10/15, which lowers the slew current by about a third and the hold after
  the crossing with it.

Two more changes were tried on the schematic and not kept: mirror units of 1 um by 4 um (NMOS) and 2 um by 4 um
(PMOS) gave 4.8 mV and 412.5 us, but raise the untrimmed sigma to an estimated 2.05 mV, and no boost at all gave
5.4 mV and 458.1 us. The figures of the schematic ran two to three times below those of the extracted amplifier,
so the choice was made on extracted runs only.

As built, the calibration bench gives the figures below (extracted amplifier, nominal sample, `signoff sim`).
The res_long rows are the crossing ss_1v50_0C_res_long, every res_xhigh_po 10% long.

====================== ============== ============== =============== ===============
Corner                 startup_us,    startup_us,    overshoot_mv,   overshoot_mv,
                       50 uA          1 uA           50 uA           1 uA
====================== ============== ============== =============== ===============
tt_1v80_27C            390.1          397.8          0.8             32.1
ss_1v50_0C             411.7          411.6          15.0            26.0
ff_1v95_70C            376.6          382.9          -0.2            15.0
ss_1v50_0C_res_long    421.8          417.4          9.7             19.9
====================== ============== ============== =============== ===============

Over eight mismatch samples at each corner (50 uA) start-up stays within 373.9 us to 417.3 us and the overshoot
within -1.0 mV to 24.1 mV.

The row model_agreement still holds, but with less margin: at most 2.21 mV over four samples at each corner
(`signoff sim signoff/ldo.toml model --samples 4`, ss_1v50_0C sample 3 the worst) against 1.36 mV before. A run
before EQ was gated by CAL, whose samples drew other mismatch for the divider, gave at most 2.48 mV
(ff_1v95_70C sample 2). In that run, at tt_1v80_27C sample 2 the model and the transistors found the same code 33 and residual (0.10 mV and 0.09 mV),
and the model predicted 5.05 mV of output error against 2.58 mV. A written waveform of that sample's calibration
deck showed VOUT still rising slowly through the error windows: 1.1996 V at 560 us, 1.2002 V at 640 us and
1.2005 V at 840 us, against the 1.2028 V that the divider ratio of the codes deck gives. FB stood within
0.01 mV of its final level from 560 us on, and RU, RD and PU were at rest, so the drift lies in the feedback
divider's relaxation, which the Model section also found in the earlier design. The calibration bench's output
error can therefore read up to about 2.5 mV below its settled value, and the model's figure is the settled one.

Untrimmed offset
~~~~~~~~~~~~~~~~

The offset before trim was 1.5 mV sigma (eight tt samples from -2.43 mV to 2.29 mV), and a part at 3 sigma
trimmed at 0 C would drift about 1.15 mV by 70 C. In weak inversion the matching area costs no current, so the
matched devices grew. Per device, the kit gives 10.89 mV um (pfet_01v8_lvt), 5.86 mV um (pfet_01v8) and
3.36 mV um (nfet_01v8) of threshold sigma, and a mirror's threshold error reaches the input multiplied by the
ratio of the input pair's slope factor to the mirror's (about 1.65 to 1.3 for the NMOS mirrors).

========================= ======================= ===================== ================
Devices                    first landing           now                   at the input
========================= ======================= ===================== ================
Input pair, a side         140 um2                 560 um2 (4 fingers)   0.65 mV
DP and DN mirrors          4 + 12 units of 8 um2   4 + 12 units of 16    0.61 mV each
PU mirror                  15 + 15 units of 16     15 + 15 units of 32   0.45 mV
Total (root sum square)    1.9 mV                  1.17 mV
========================= ======================= ===================== ================

On eight tt samples the offset bench now reads -1.95 mV to 1.56 mV (1.08 mV sigma) on the schematic, and
-1.93 mV to 2.35 mV with the extracted amplifier in the whole sign-off run. Mirror units of 3 um by
8 um would give 1.06 mV, but they cost 3.5 degrees of phase margin at ff_1v95_70C, 1 uA (49.1 against 52.4
degrees), so the NMOS units are 2 um by 8 um.

The trim follows n Vt and the threshold mismatch does not, so a code found at 0 C trims 26% more at 70 C and
one found at 70 C 21% less at 0 C. The residual offset budget therefore carries a drift term of 0.26 times the
untrimmed offset. With 1.17 mV sigma a part at 3 sigma (3.5 mV) drifts 0.91 mV, which with the 1 mV static
budget gives 1.9 mV against the specification's 2 mV. The trim-drift bench holds the 2 mV limit on eight
samples at each corner, and the model's 10,000 draws are to give the figure at 3 sigma.

With the equaliser, the quarter-area boost and the new compensation (extracted amplifier, `signoff sim`), the
offset bench reads -1.78 mV to 0.82 mV over eight tt samples (0.88 mV sigma). These are not the same parts as
before, since the kit draws mismatch per instance in netlist order and the extracted netlist changed. The
estimate from the matched areas stays at 1.17 mV, because the boost is off near balance and XMEQ is open in
closed loop. With EQ driven from PRESET and CAL (which moves the later instances' mismatch draws), the offset
bench reads -1.78 mV to 0.82 mV again, the trim-drift bench gives at most 0.54 mV (tt_1v80_27C sample 3) over
eight samples at each corner, and the calibration bench at most 0.74 mV of residual offset (ss_1v50_0C sample 3)
and 4.25 mV of output error (ss_1v50_0C sample 1) over eight samples at each corner.

Supply rejection
~~~~~~~~~~~~~~~~

The stretch row asks for 30 dB at 10 kHz and 50 uA at tt. Three attempts were made at the cause.

1. Finding the path. In a copy of the psrr deck the supply was split into four sources, each driven alone: the
   pass device's drain gave -27.2 dB at VOUT and -23.1 dB at GATE, the amplifier's supply -8.9 dB and the bias
   supply -9.4 dB, and these two cancel each other (all four together -28.1 dB). PU follows VIN because its
   capacitance is mostly to the n-well. The cause is the pass device's own drain conductance: gm/gds of
   nfet_03v3_nvt at 50 uA is only 13 at tt and 7.8 at ss for w = 100 um, l = 0.5 um. The loop gain at 10 kHz,
   about 1.5 with 110 degrees of lag, recovers only a few dB, and GATE moves against the supply by 4 dB more
   than VOUT. A longer channel cannot leave the 0.5 um to 0.6 um model bin, because the next bin puts GATE
   0.27 V higher.
2. l = 0.55 um at w = 100 um: gm/gds 14.3, 28.86 dB against 28.09 dB on the same amplifier, with GATE 0.08 V
   higher at ss.
3. w = 300 um, l = 0.59 um (gm/gds 16.7, the highest in the bin): 29.83 dB against 28.64 dB on the same
   circuit, GATE 0.11 V higher at tt and 0.09 V higher at ss (1.277 V at 1.5 V and 50 uA). A first try of this
   size showed a 15 mV output error at ss_1v50_0C, but that run still had the divider flattened for the input
   pair, whose start-up fault is described under ldo_divider; with the divider as now the calibration at
   ss_1v50_0C gives 3.05 mV and 395 us.

With the resistor in series with the compensation (ldo_pass), the psrr bench reads 35.99 dB at tt_1v80_27C and
50 uA (extracted amplifier, `signoff sim`), since the crossover at 50 uA rose from about 17 kHz to 55 kHz and
the loop gain at 10 kHz with it. The pass device is unchanged.

With the pass device at l = 0.5 um and the series resistor at 1.2 MOhm (ldo_pass), the psrr bench reads
33.73 dB at tt_1v80_27C and 50 uA (extracted amplifier, `signoff sim`). The shorter channel costs about 2 dB
of drain conductance, as expected, and the row keeps 3.7 dB above its 30 dB.

ldo_erramp layout
-----------------

The amplifier and its trim DAC are drawn by layout/ldo_erramp.py, a klayout.db script that `make layout` runs to
write build/gds/ldo_erramp.gds. The script draws every finger from its layers: diffusion, a poly gate with its
contact head below the channel, licon, li and mcon columns on the source and drain, the implants, an n-well over
the PMOS rows, and lvtn over the input pair, so that Magic extracts nfet_01v8, pfet_01v8 and pfet_01v8_lvt by
name. Each schematic instance is one drawn finger or unit, and netlist/ldo_erramp.sp carries no wire estimates,
since the extraction gives them.

Floorplan
~~~~~~~~~

All gates are vertical and the devices stand in rows. Between two rows lies a routing channel of met2 tracks:
the source and drain of each finger rise on met1 to a track in the channel above, and its gate falls to a track
in the channel below. The source and drain tracks take the lower half of a channel and the gate tracks the upper
half, so a rising and a falling stub never meet. Each track runs sideways to a vertical met3 spine of its net,
and nets whose spans do not overlap share a spine column. Taps stand at both ends of each row and between
groups of devices, so that no diffusion lies more than 15 um from a tap.

The rows form two stacks with the spines between them. The input pair stands alone on the left, top-aligned,
and its tracks run right. Every other row is in the right stack, whose tracks run left. DP, DN and TAIL have a
spine on each side, joined by met2 at a height where both stacks have a row and so no track. Each port is
labelled once, on a spine. The rows of the right stack are, from the bottom:

==== ====================================================================================
Rows Contents
==== ====================================================================================
15   trim DAC: 13 by 5 units of w = 1.3 um, l = 20 um in a ring of dummies
1    steering switches, the mirror equaliser XMEQ, the NMOS of the trim inverters, cascode bias diode
3    input-pair loads with their mirror copies, quarter-area boost NMOS, output cascodes
3    PMOS mirrors, quarter-area pull-down boost, tail, cascode bias source, PMOS of the trim inverters
==== ====================================================================================

The left stack holds the input pair's two rows in their own n-well at TAIL. The cell is 232.4 um by 155.8 um
(36,219 um2). With the input pair on top of the other rows it was 204.1 um by 233.7 um (47,694 um2), because the
35 um fingers of the pair left most of the width of their rows empty.

Matching
~~~~~~~~

* Input pair: each side is four fingers of w = 35 um, l = 4 um in a cross-quad, ABBA over BAAB, with a dummy at
  both ends of each row and a tap at the centre of each row. The dummies are tied to TAIL.
* Input-pair loads: each of the two mirror rows holds two DP loads, two DN loads, six OC copies and six UC copies,
  placed symmetrically about the row's centre, which holds one boost copy (XMRUN in one row, XMRDN in the other).
  In the boost row XMRUD stands between two groups of four XMBU units, with a dummy of their size at each end.
  Each mirror row ends in a dummy.
* PMOS mirrors: the PU diodes and the OUT copies alternate along two rows, with XMRUP at the centre of the first.
* Trim DAC: the 64 units fill a 13 by 5 core whose centre is XDUH. Every other position is paired with its mirror
  image through the centre, and both positions of a pair belong to the same bit, so each bit's centroid is the
  array's centre. Bit 1 takes the pair next to the centre. Bit 0 has one unit, so it sits next to XDUH and the
  other position of its pair is a dummy. Bits 2 to 5 share the other 30 pairs in a ruler sequence ordered by
  distance from the centre, so that each bit is spread over the array. A ring of dummies surrounds the core.

Failures met
~~~~~~~~~~~~

* Magic's full rules flagged every gate contact of a PMOS: a poly contact must be 0.235 um from p diffusion
  (licon.9 with psdm.5a), where the first head kept 0.19 um. The contact head now sits 0.235 um below the
  diffusion on every device.
* With taps only at the row ends, Magic reported 265 N-diffusion and 73 P-diffusion places more than 15 um from a
  tap (LU.2 and LU.3). Taps now stand between groups of at most three 8.6 um units, five switches, or one DAC unit.
* DAC dummies with their gates on NBIAS and source and drain on VSS failed LVS: netgen drops a dummy only when all
  its terminals are shorted, so the merged dummies remained as one extra nfet_01v8. The DAC dummies have their
  gates on VSS.
* The first layout with two stacks shorted VSS and PBIAS (LVS and extraction), because the joins of the DP, DN
  and TAIL spines stretched the right-hand spines into columns already shared with other nets. The join heights
  now count in the spans from which the columns are shared.
* After a code change the input offset of the extracted amplifier swung by up to 4 mV and took about 50 us to
  come within 0.05 mV of its final value (tt_1v80_27C, written waveform of a scratch rerun). With the offset
  averaged from 50 us to 80 us of each code, the ss_1v50_0C steps read 0.31 mV to 0.60 mV, alternating
  between the steps that set bit 0 and those that carry, against 0.42 mV to 0.47 mV with 160 us a code. The loop was then made faster, and with the average taken
  over the last 20 us of each 80 us code the ss_1v50_0C steps read 0.40 mV to 0.48 mV (scratch runs of the sweep
  at ss_1v50_0C on the extracted layout).

The extracted amplifier in the system benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/ldo.toml gives ldo_erramp its layout, so every system bench simulates the extracted amplifier. The first
calibration runs with it passed at tt_1v80_27C (output error 4.77 mV, residual offset 0.40 mV) but not at
ss_1v50_0C, where the search ended at code 15 with 7.19 mV of residual input offset, and 6.45 mV to 8.74 mV in all
eight mismatch samples. The schematic ended at code 31 there. Written waveforms showed that DP and DN stay near
0.1 V to 0.2 V until about 145 us on the schematic and about 160 us on the extracted amplifier, and that PU then
takes until about 206 us to come down from VIN, so the first decisions were made on an amplifier that was still
starting. The extracted wiring adds little to PU (0.25 pF against several picofarads of gate), so the start-up of
the amplifier, not the layout, set the margin. The fix is in the logic (three settle cycles, under ldo_cal), and
the whole sign-off run behind the README gives the figures with the extracted amplifier at every corner.

Sign-off figures
~~~~~~~~~~~~~~~~

The figures below come from `signoff run signoff/ldo_erramp.toml -j 2` on the extracted layout, with XMEQ, the
EQ port and the quarter-area boost units, at the commit "Drive the mirror equaliser from PRESET and CAL
together, so that it cannot act in closed loop". The spec and fault checks took 240 s and 169 s with two ngspice
processes on a machine that ran two calibration runs beside them, and the verdict was SIGNOFF PASS. The first layout's run, at the commit "Follow the layout script
in the layout fault", gave trim steps of 0.409 mV to 0.488 mV over the three corners and 36,107 um2.

================================================== ============================================================
Check                                              Result
================================================== ============================================================
DRC (the kit's KLayout deck, Magic's full rules)   no violation
LVS                                                187 devices and 14 ports match
Area                                               36,219 um2
Extracted wiring capacitance                       3.71 pF
Trim step, 63 steps, tt_1v80_27C                   0.428 mV to 0.485 mV
Trim step, 63 steps, ss_1v50_0C                    0.357 mV to 0.545 mV
Trim step, 63 steps, ff_1v95_70C                   0.462 mV to 0.484 mV
Trim range, code 0 and code 63, tt_1v80_27C        +14.46 mV and -14.21 mV
Planted fault dac_wrong_half                       caught by trim_step at every corner: odd steps -0.42 mV
                                                   to -0.48 mV, even steps 1.32 mV to 1.44 mV
================================================== ============================================================

The trim sweep is one transient of 5.12 ms with the loop closed at 50 uA, the other blocks as schematic, and the
trim code stepped from 0 to 63 every 80 us by bench sources with 100 ns edges through 1 kOhm. Mismatch was not
simulated in this row.

At ss_1v50_0C the steps now alternate between about 0.37 mV (the steps that set bit 0) and 0.52 mV (the steps
that carry), against 0.41 mV to 0.48 mV with the first compensation. The resistor in series with the
compensation slows the closed loop's small-signal tail, so 60 us into each code the offset has not quite settled.
A rerun of the sweep at ss_1v50_0C with 160 us a code (`signoff sim signoff/ldo_erramp.toml trim_sweep --at
tcode=160e-6`) gave 0.427 mV to 0.461 mV with no alternation. The bench keeps 80 us a code, since the row holds
with a wide margin either way and the longer sweep would double its time in CI.

ldo_pass
--------

The pass device is nfet_03v3_nvt, w = 300 um in thirty fingers of 10 um by 0.5 um, the geometry to which the
kit's model is fitted. The compensation from GATE to VSS is a res_xhigh_po resistor of w = 0.35 um,
l = 164 um (about 1.2 MOhm) in series with two MIM capacitors of 42 um by 42 um (7.1 pF nominal). MIM was chosen
over a MOS capacitor because it stays linear over the whole swing of GATE, leaks nothing, and follows the kit's
cap corners. The resistor gives a zero near 19 kHz, which lifts the phase at the output pole.

Figures of the device alone with VOUT held at 1.2 V, from a scratch DC deck of ldo_pass (GATE swept, the
source current read) run with `signoff sim` at each corner, on the schematic:

============================= ======== ============ ==============
Figure                        tt 1.8 V ss 1.5 V 0 C ff 1.95 V 70 C
============================= ======== ============ ==============
GATE at 1 uA                  0.886 V  1.016 V      0.726 V
GATE at 50 uA                 1.027 V  1.145 V      0.889 V
VIN less GATE at 50 uA        0.773 V  0.355 V      1.061 V
============================= ======== ============ ==============

At ss_1v50_0C and 50 uA GATE leaves 0.355 V of headroom, above the 0.2 V at which the drawn amplifier keeps
60 dB of gain. The same deck at l = 0.59 um gave 1.181 V at tt and 1.277 V at ss_1v50_0C for 50 uA, and the kit's
model changes bin at 0.6 um, where GATE rises by about another 0.1 V. GATE at 1 uA sits 0.47 V below VOUT at
ff_1v95_70C, so VOUT rests near 0.55 V while the pull-down holds GATE during the search.

Layout
~~~~~~

layout/ldo_pass.py draws the block into build/gds/ldo_pass.gds. The thirty fingers share one diffusion, drains
on the even columns, inside the thick-oxide (hvi), native (lvtn and the native marker) and nsdm layers that Magic
reads as nfet_03v3_nvt. A contacted poly strap joins the gates under the fingers, and two met2 bars of 4.2 um
strap the drains and the sources. Substrate taps below and above the device are VSS. The resistor is four
straight segments of 41 um joined on met1, with both heads at the GATE end, so that GATE runs about 4 um from
the strap. The two MIM units sit on one met3 plate, tied to VSS through a met2 pad, and their top plates are
joined on met4 and reach the resistor through a via stack. Magic extracts the segments as res_xhigh_po_0p35,
four of 41 um give 1.2086 MOhm at tt against 1.2094 MOhm for the schematic's one device (an ngspice operating
point of each), and LVS merges them into one.

The figures below come from ``signoff run signoff/ldo_pass.toml -j 2`` on 2026-12-24, on the layout as
committed, with the other blocks as schematic in the loop bench. The verdict was SIGNOFF PASS.

=============================================== ==================================================================
Check                                           Result
=============================================== ==================================================================
DRC (the kit's KLayout deck, Magic's rules)     no violation
LVS                                             match: 30 fingers, 4 resistor segments and 2 MIM units merge
                                                into the schematic's three devices, 4 ports
Area                                            86.4 um by 57.8 um, 5,000 um2
Extracted wiring capacitance                    405 fF: 36 fF on GATE and 317 fF from CZ to VSS
pass_phase_margin, 1 uA and 50 uA, 3 codes      71.5 degrees at ff_1v95_70C and 1 uA to 114.3 degrees
Planted fault cc_wrong_node                     caught by pass_phase_margin, -19.9 to 46.8 degrees, in 107 s
=============================================== ==================================================================

Most of the capacitance on CZ is the met4 over the met3 plate beside each MIM's own capacitance, which Magic
counts in full. It adds 4.5% to the 7.1 pF, so the extracted loop is slightly more damped than the drawn one.
With the pass device and the divider drawn, the system's loop bench gives 63.9 degrees at ff_1v95_70C and 1 uA
(phase_margin_light in the whole CI run of 2026-12-24, extracted ldo_erramp, ldo_pass and ldo_divider), against
62.6 degrees with the schematic, and the plan's 55 degrees holds.

Failures met
~~~~~~~~~~~~

* With w = 50 um the headroom at ss_1v50_0C was 0.28 V, since the ss threshold is about 0.09 V above tt. The
  width was doubled to 100 um (0.31 V). The planned 0.35 V would need several hundred micrometres.
* GATE also rises by 0.16 V from l = 0.5 um to l = 0.59 um inside the same model bin, so l first stayed at
  0.5 um. The supply rejection then missed its stretch row by 1.4 dB because of the device's drain conductance
  (see Margin at the corners), and w = 300 um, l = 0.59 um was taken, which gives back 0.03 V of the rise by
  width and leaves 0.22 V of headroom at ss_1v50_0C.
* With 0.9 MOhm or 1.2 MOhm in series with three capacitor units, the overshoot after the hand-over met its
  60 mV, but the load step at ss_1v50_0C settled in 46.7 us and 49.5 us, because the resistor moves the
  closed-loop pole to C (1 + Gm R beta) / (Gm beta). Two units with 1.5 MOhm settle in 33.6 us and keep the
  overshoot at 26.0 mV (Margin at the corners).
* At l = 0.59 um the device sat 0.01 um below the seam where the kit's model changes bin, so its headroom and
  the brown-out flag's window rested on the model's least trustworthy point. It moved to 0.5 um. The
  calibration, load-step, loop and supply-rejection benches were rerun at one corner each on the extracted
  amplifier with `signoff sim`. Every row held except the overshoot after the hand-over at ff_1v95_70C with
  1 uA from the start, 62.6 mV against the plan's 60 mV (it was 15.0 mV at 0.59 um).
  The cause, read from the run's waveforms: after CAL falls the amplifier's output current comes in bursts,
  and each burst steps GATE by the current times the series resistor, about 0.2 V at the fast corner's bias.
  At 1 uA the follower lifts VOUT with GATE at once but lets it fall only at the load's 10 mV/us, so VOUT
  keeps GATE's peak, which was 0.1 V above its final 0.73 V. At 0.5 um that final level is closer to where
  the hand-over leaves GATE, so the amplifier is still in its high-current state when GATE arrives.
  Attempts, each a single calibration run at ff_1v95_70C and 1 uA:

  1. 1.8 MOhm (l = 246 um): 76.2 mV, worse, as the bursts step GATE further.
  2. 1.2 MOhm (l = 164 um): 50.2 mV. The loop bench gives 62.6 degrees at ff_1v95_70C and 1 uA (56.5 degrees
     with 1.5 MOhm), the load step at ss_1v50_0C settles in 32.8 us (35.8 us), and the calibration at
     tt_1v80_27C and ss_1v50_0C with 1 uA from the start gives 33.0 mV and 33.7 mV of overshoot and starts
     up in 384.7 us and 408.7 us. This value was taken.
* At the crossing ff_1v95_70C with every res_xhigh_po 10% short and 1 uA from the start, the overshoot after
  the hand-over was 60.03 mV with 1.2 MOhm (``make crossings``, 2026-12-24, pass device and divider as
  schematics), against the plan's 60 mV, because the short resistors raise the bias and with it the amplifier's
  current bursts. The resistor was left as it was. With the drawn divider and its bottom capacitor retrimmed
  against the extracted capacitance at FB, the hand-over leaves VOUT lower, and the same crossing gives 49.9 mV
  (``signoff run bench/crossings.toml --only spec -j 6``, 2026-12-24, pass device, divider and amplifier
  extracted). The row left ``signoff/pending``.

ldo_divider
-----------

Each leg is 12 res_xhigh_po segments of w = 0.35 um, l = 465 um (1953 um2 and 41.1 MOhm a leg), and the divider
draws 14.6 nA at 1.2 V. Each segment is drawn as two columns of 232 um joined by a bend at the bottom, with both
heads at the top, and Magic extracts it as one device of l = 465 um. The two legs interleave in one row, ABBA
repeated, with a folded dummy at each end, so that both legs share their centroid and every segment takes its
own mismatch draw. C_top is 2.48 pF (35.21 um by
35.21 um) and C_bottom 2.21 pF (33.2 um by 33.2 um). The amplifier input adds 0.59 pF at FB, which is left out of
the trim on purpose (see the failures below), so the transfer from VOUT to FB falls from 0.5 at DC to about 0.45
above a few kilohertz.

Sizing for mismatch
~~~~~~~~~~~~~~~~~~~

The kit draws each segment's body with a sigma of 0.0464 / sqrt(w l) in the models that signoff simulates, so
the divider's sigma at VOUT falls with the square root of the resistor area. At the kit's width of 0.35 um the
area grows only with the resistance, and a width between 0.35 um and 0.69 um is not one that the kit allows.
Each figure below is the sigma at VOUT of the divider alone with VOUT held at 1.2 V.

======================================= ========== ============ ===================================================
Legs                                    Poly a leg Sigma        Run
======================================= ========== ============ ===================================================
12 x 0.35 um x 357 um (31.6 MOhm)       1500 um2   1.056 mV     200 samples at tt, schematic, scratch runs
12 x 0.43 um x 469 um (31.6 MOhm)       2422 um2   0.831 mV     200 samples at tt, schematic, scratch runs
36 x 0.35 um x 155 um (41.1 MOhm)       1953 um2   0.825 mV     ``make divider-spread``, 30 samples, extracted
12 x 0.35 um x 465 um, folded (built)   1953 um2   0.727 mV     ``make divider-spread``, 30 samples, extracted
======================================= ========== ============ ===================================================

``make divider-spread`` (2026-12-24) gives the same sigma at every corner, since the samples draw the same
relative mismatch at each. Scaled from the 200-sample figure of the first row, the sigma to expect is 0.93 mV,
and the 30-sample figures lie below it by chance. The sizing costs 906 um2 of poly over the first divider, and
the drawn divider is 80.4 um by 278.6 um (22,405 um2).

Failures met
~~~~~~~~~~~~

* With equal 1.5 pF capacitors the transfer dipped 4.6% at 30 kHz, because the poly-to-substrate capacitance
  of the resistors and the amplifier input load FB with about 0.19 pF. C_top was raised to 2.5 pF and C_bottom
  cut by 0.19 pF.
* With the input pair at 560 um2 a side, C_bottom was first cut to 1.77 pF so that FB stayed within 1.3% of
  VOUT/2 up to 300 kHz (loop bench netlist, ff_1v95_70C). Start-up at ss_1v50_0C then took 543 us. The
  amplifier input sits at REF through the search and is joined to FB when the loop closes, and its 0.59 pF
  carried enough charge to leave FB about 25 mV above its resistive level, which decayed with the divider's
  time constant of about 100 us. C_bottom went back to 2.31 pF, for which the charge that the input brings
  matches what the divider needs at 1.2 V, and start-up became 392 us (single nominal calibration runs of the
  schematic, signoff sim).
* The first drawn divider had segments of w = 0.43 um, which the DRC decks accept but the kit does not allow,
  since res_xhigh_po is made only in fixed widths. It went to 0.35 um.
* Larger resistors hold FB back while VOUT rises after the hand-over, because the poly's capacitance to the
  substrate, 0.106 fF/um2 and 0.050 fF/um of edge at tt, must charge through the legs. Each attempt below is one
  calibration run at ss_1v50_0C and 50 uA with `signoff sim`, the pass device and the divider extracted. The
  first divider's legs at 31.6 MOhm with the first trim of C_bottom gave 1.99 mV of output error, a start-up of
  396.0 us and 24.7 mV of overshoot after the hand-over.

  1. Legs of 36 x 0.35 um x 180 um (47.8 MOhm, 0.86 mV sigma expected), C_bottom balanced against C_top with
     the extracted capacitance at FB (34.75 um): 15.4 mV, 554.3 us and 57.1 mV, and 537.1 us with 1 uA from
     the start. Start-up missed the specification's 500 us.
  2. The same legs with C_bottom 50 fF smaller: 12.0 mV, 511.4 us and 48.4 mV.
  3. Legs of 36 x 0.69 um x 278.2 um (31.6 MOhm, 0.49 mV sigma expected, 26,606 um2 drawn), balanced: 28.5 mV,
     386.5 us and 130.5 mV. With the first trim of C_bottom, 23.7 mV, 597.8 us and 111.3 mV.
  4. Legs of 36 x 0.35 um x 155 um (41.1 MOhm), with C_bottom swept: 34.75 um gave 11.5 mV, 510.2 us and 51.6 mV;
     33.86 um gave 4.48 mV, 397.4 us and 31.0 mV; 33.2 um gave 2.77 mV, 406.0 us and 15.9 mV; 32.5 um gave
     5.74 mV, 446.3 us and 0.1 mV, where VOUT came up from below.
  5. The 72 straight segments of attempt 4 made every system bench slow: in a whole ``.ci/run`` a calibration
     run took 390 s to 500 s, against 82 s to 135 s before, and single runs took 227 s against 99 s for the
     schematic divider side by side, since each res_xhigh_po is a subcircuit with voltage-dependent elements.
     The same resistance was folded into 12 segments a leg, which gave 139 s to 156 s, and C_bottom was swept
     again: 34.0 um gave 4.60 mV, 397.5 us and 31.4 mV; 33.6 um gave 2.64 mV, 395.5 us and 22.2 mV; 33.2 um
     gave 2.83 mV, 409.7 us and 13.1 mV; 32.8 um gave 4.50 mV, 432.2 us and 4.0 mV. 33.2 um was taken, since the
     lower overshoot leaves margin at the fast corner with 1 uA, where the overshoot is highest.

Relaxation after the load step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the amplifier input left out of the trim, the fast ratio of the divider in closed loop is about 0.45, and
the charge that the load step at 650 us puts on FB relaxes through the legs. A copy of the calibration run at
each corner with 50 uA, with VIN held and the run lengthened to 1.6 ms (``signoff sim`` run folders, extracted
amplifier, pass device and divider), gives VOUT below its final level at 1 uA by the figures below. They are the
budget's line for the relaxation, against its 1.5 mV.

=========== ================ ================ ===================================
Corner      750 us           850 us           largest from 750 us to 850 us
=========== ================ ================ ===================================
tt_1v80_27C 0.82 mV          0.32 mV          0.86 mV
ss_1v50_0C  1.24 mV          0.67 mV          1.24 mV
ff_1v95_70C 0.51 mV          0.15 mV          0.54 mV
=========== ================ ================ ===================================

The decay takes about 105 us at tt_1v80_27C, 80 us at ff_1v95_70C and 160 us at ss_1v50_0C, where the resistors
and capacitors are both high, and VOUT is within 0.05 mV of its final level by 1.2 ms at every corner.

The divider holds two lines of the output-error budget:

=================================== ====== ========================================================================
Line                                Budget Measured
=================================== ====== ========================================================================
Divider mismatch, 3 sigma at VOUT   3 mV   2.2 mV from 30 samples (``make divider-spread``), 2.8 mV from the
                                           200-sample sigma scaled to the drawn area
Relaxation after the load step      1.5 mV 1.24 mV at ss_1v50_0C (the table above)
=================================== ====== ========================================================================

ldo_calsw
---------

The INN switches are single NMOS devices (w = 0.42 um, l = 1 um), which pass 0.6 V with 0.3 V of overdrive at
a 1.5 V supply and put no p+ junction on FB. Their gates come from two cross-coupled NOR gates, so that the switch
to FB closes only after the switch to REF has opened when CAL falls, and the reverse when CAL rises. OUT reaches
GATE and SENSE through transmission gates, and the GATE pull-down is an NMOS of l = 4 um.

=============================== ======== ========== ===========
Figure                          tt       ss_1v50_0C ff_1v95_70C
=============================== ======== ========== ===========
INN to FB or REF at 0.6 V       23 kOhm  77 kOhm    18 kOhm
OUT to GATE at GATE = 1.07 V    287 kOhm 0.55 MOhm  39 kOhm
Leakage into GATE and OUT       0.11 pA  0.013 pA   2.2 pA
Leakage into FB and INN         0.004 pA 0.002 pA   0.21 pA
NOR threshold of the INN gates  0.68 V   0.56 V     0.72 V
INN switch at that gate voltage 16 GOhm  16 GOhm    12 GOhm
=============================== ======== ========== ===========

The last two rows come from a scratch DC sweep of one NOR and one switch (source at 0.6 V) with the kit's
combined tt, ss and ff sections at 1.8 V 27 C, 1.5 V 0 C and 1.95 V 70 C.

Failures met
~~~~~~~~~~~~

* At ss 1.5 V the OUT to GATE gate peaks at 2.4 MOhm near GATE = 1.0 V, since both devices are below threshold
  at mid-rail. It was kept, because GATE sits at 1.05 V or above at ss and the pole it makes is Ron times the
  capacitance at OUT, above 1 MHz.
* The transmission gate from OUT to SENSE was first 0.42 um by 2 um, chosen long for its leakage across GATE in
  closed loop. During the search it left OUT several microseconds behind SENSE after a large decision at
  ss_1v50_0C, so the next decision inherited the last one (Comparator memory after a swing). It is now
  0.84 um by 0.5 um. In closed loop SENSE drives only the sense stage's gates, so the open switch's leakage
  charges it to the level of OUT and then stops. The leakage rows of the table above were not rerun for it.
* Leakage first read 1.8 pA at every corner. That was ngspice's default gmin across each junction, so leakage
  was measured with gmin = 1e-15 S.
* When CAL fell at the end of the search, VREF dipped by 143 mV (56 mV before the input pair grew to 560 um2 a
  side) and was back within 1 mV 2.4 us later (calibration bench at tt_1v80_27C, schematic, near 336 us). The INN
  switches were not the cause. The waveform shows the switch to REF open about 1 ns before the switch to FB
  closed, because CAL falls faster through its kit buffer than CALB rises through the inverter. The dip comes from
  the amplifier. INN moves from REF down to FB (0.6 V to 0.14 V, since VOUT rests near 0.18 V during the search),
  the tail follows it down by 0.29 V, and the gate capacitance of the INP side couples that step into VREF, which
  the bench feeds through 100 kOhm. On the rising edge of CAL the switches did overlap, by about 0.3 ns, because
  CAL rises before CALB falls (scratch transient of the whole regulator with CAL stepped by a bench source at tt).
  With INN, REF and FB all near 0.6 V in closed loop, VREF moved by only 1 mV there. The INN gates now come from
  the cross-coupled NORs. On the falling edge the switch to FB starts to conduct 1.4 ns after the switch to REF
  has stopped, and on the rising edge the switch to REF starts 2.4 ns after the switch to FB has stopped, taking
  100 MOhm as the limit (same runs). The dip is unchanged at 142.6 mV against 142.7 mV before, with the same
  recovery and about 0.39 pC drawn through the 100 kOhm source, because it does not come from the switches.

Testbenches
-----------

* The first loop bench held the dummy amplifier's output to OUT through the break inductor alone, so at low
  frequency the dummy fed the returned signal back into OUT and the loop gain read 17 dB at 1 Hz. The dummy's
  output now has 1 F to ground, and the loop gain at 1 Hz reads 59.7 dB (tt, 1 uA, scratch run).
* With the larger input pair the loop bench's operating point failed at ff_1v95_70C, 1 uA ("out of range for
  sqrt" in a divider segment), because its 1 GH break inductor rules out a transient operating point and the
  .nodeset guess no longer held. The loop is now broken by a series source between VOUT and the divider input,
  where the follower drives about 1 pF and 63 MOhm, so the voltage ratio alone is the loop gain, and each
  trim code takes one optran operating point. On the first amplifier this bench read 64.8 degrees at
  ff_1v95_70C, 1 uA, against 64.5 from the inductor break. A series source at INN instead read about 2 degrees
  high, since the divider's capacitance there is only a few times the amplifier input's.
* An optran step of 1 us gives the same operating point as 100 ns (untrimmed offset within 3 uV on eight tt
  samples, phase margin within 0.004 degrees) in a quarter of the time, so every bench uses it.
* The brown-out bench (``bench/brownout.py``, a command bench) runs two decks on the sample in hand. The first,
  ``bench/brownout_flag.sp``, sweeps VIN statically through ldo_bias and ldo_brownout with BOD held by the
  bench, low from the corner's supply down to 1.1 V and at VIN from 1.1 V up to 1.95 V, in 1 mV steps from
  1.33 V to 1.5 V and 10 mV steps outside. BOD also drives the hysteresis switch, so holding it gives every point one
  solution, and each threshold is where FLAGB, the output inverter's input, crosses VIN/2, where the held state
  stops being stable. The same deck with the flag's own feedback closed, run without signoff's HSPICE
  compatibility, gave 1.39115 V and 1.42175 V at tt_1v80_27C, within 0.1 mV. The second deck,
  ``bench/brownout.sp``, is the whole regulator at code 32 with VIN falling at 2 mV/us from the corner's
  supply to 1.1 V, one transient a load from its own operating point (optran in 5 us steps; 10 us steps gave the
  same figures as 1 us steps within 2 uV at tt_1v80_27C and ss_1v50_0C, but see Operating points), and gives VOUT against VIN. VOUT has no
  hysteresis and follows VIN at that rate. A .dc sweep of the whole regulator was tried first and does not
  serve: each point falls back to a whole operating-point search (about 2.5 s a point with gmin stepping), and
  the search prints the res_xhigh_po "out of range for sqrt" error that voids a run. In calibration mode, with
  the loop open, 33 of 100 points still fell back. A first bench with VIN returning to the supply between the
  two loads read the 50 uA sweep while VOUT still relaxed from a 1.44 V overshoot, so each load now has its own
  transient.
* The flag's thresholds in the brown-out bench are drawn with the flag's own mismatch in its own deck, and
  VOUT with the whole regulator's in the other, at the same corner and seed. The kit draws mismatch per
  instance in netlist order, so the flag in the regulator's deck is a different draw of the same statistics.
  The drop at the flag pairs the two, which holds because VOUT does not depend on the flag.
* The slow transient of the flag alone at tt_1v80_27C, with VIN at 0.1 mV/us through both thresholds,
  read 1.3776 V falling and 1.4330 V rising (`signoff sim` of a scratch deck), 13.9 mV and 11.5 mV outside the
  static 1.3915 V and 1.4215 V. At 1 mV/us the gaps were 65 mV and 53 mV, so they shrink with the rate, by about
  its square root, as the first stage's slewing predicts, and the static sweep is their limit at zero rate.

ldo_sense
---------

The sense stage is a ratioed inverter: an nfet_01v8 driver of w = 0.42 um, l = 16 um against a pfet_01v8 load of
l = 12 um whose gate is CALB, so it draws current only while CAL is high. A minimum transmission gate, driven by
PRESET, shorts the inverter's output to its input (SENSE, the amplifier output during the search), which holds
SENSE at the trip point. A second copy of the inverter follows, so that its resting level during the preset is
the same, and a kit nor2 with PRESET and a kit buf_2 regenerate CMP. The NOR holds CMP low during the preset, so
the kit gate never rests at mid-rail. After the search the load is off, the first output is parked low and the
second high, and the stage draws leakage only. CMP is high when SENSE is below the trip point. A third kit nor2
forms EQ, high while both PRESET and CAL are, which drives the amplifier's mirror equaliser (ldo_bias and
ldo_erramp).

Figures from a DC sweep of SENSE with CAL high and PRESET low, one scratch deck of ldo_sense alone on the
schematic with the kit's combined model sections:

========================================== ======== ============ ==============
Figure                                     tt 1.8 V ss 1.5 V 0 C ff 1.95 V 70 C
========================================== ======== ============ ==============
Trip point (first output equal to SENSE)   1.135 V  0.938 V      1.233 V
SENSE at which CMP crosses VIN/2           1.134 V  0.939 V      1.226 V
Largest slope of the first stage           109      189          49
Supply current at the trip point, CAL high 1.93 uA  0.68 uA      5.72 uA
========================================== ======== ============ ==============

The tt trip point lies between the closed-loop GATE levels at 1 uA and 50 uA (0.92 V and 1.07 V) and the
amplifier output in calibration, so the amplifier is trimmed near the output level at which it works.

ldo_brownout
------------

The flag is a res_xhigh_po divider from VIN, compared with VREF by a PMOS lvt comparator whose output drives two
kit inverters, and BOD is high while VIN is low. The divider has 45 units of 2.05 MOhm and 97 um2 (4,380 um2 of
res_xhigh_po in all), joined into ten segments: the hysteresis unit XRH, 25 units above TAP and 19 below. With
XRH shorted the string is 90 MOhm and draws 20 nA at 1.8 V, and the flag rises as TAP falls through VREF at
44/19 x 0.6 V = 1.389 V. While BOD is high a PMOS switch leaves XRH in series, and the flag falls again at
45/19 x 0.6 V = 1.421 V. Every current in the comparator is a copy of PBIAS in series stacks of narrow pfet_01v8
(4.9 nA in the tail, 2.5 nA in the second stage), and NBIAS is not used. TAP drives the diode side of the input
pair, so a low TAP, or a tail whose current is not up yet, leaves the first stage low and BOD high. A MIM unit of
about 35 fF on the first stage's output and a 34 fF PMOS capacitor from the second stage's output to VIN keep
that default while the bias comes up in the supply ramp.

The thresholds come from static sweeps of the flag with ldo_bias (``bench/brownout_flag.sp``, `Testbenches`_),
1 mV steps, on the schematic:

=============== ========== ========== ==========
Corner          Falling    Rising     Hysteresis
=============== ========== ========== ==========
tt_1v80_27C     1.3915 V   1.4215 V   30 mV
ss_1v50_0C      1.3915 V   1.4215 V   30 mV
ff_1v95_70C     1.3915 V   1.4215 V   30 mV
=============== ========== ========== ==========

The ratio sets them, since both legs share their temperature coefficient and VREF is exact, so they do not move
with the corner at this resolution. The whole flag draws 27.4 nA at tt_1v80_27C with BOD low, 20.9 nA at
ss_1v50_0C and 34.5 nA at ff_1v95_70C (a scratch transient of the flag and ldo_bias, averaged from 200 us to
300 us after the ramp, with the divider still drawn as 45 segments of the same total resistance). In the calibration bench the quiescent current at tt_1v80_27C rose from 0.440 uA to
0.466 uA with the flag added.

In the calibration bench BOD stays at VIN from VIN = 1.0 V through the ramp, and falls 51.6 us after the ramp's
end at tt_1v80_27C and 96.1 us after it at ss_1v50_0C (single runs, extracted amplifier, `signoff sim`), against
100 us. At ss_1v50_0C PBIAS stays near VIN until about 100 us, because the amplifier's gates load it, and the
flag decides about 45 us after the bias is up. The flag alone with ldo_bias releases 35 us after the ramp at
ss_1v50_0C. The margin at ss_1v50_0C is therefore set by the shared bias, not by the flag.

The comparator is slow against a moving supply. With VIN at 1 mV/us, a transient of the flag alone at tt_1v80_27C
(45-unit divider drawn as 45 segments) read 1.3256 V falling and 1.4750 V rising, 65 mV and 53 mV outside the
static thresholds, because the first stage slews a few hundred millivolts on a differential current of about 1 nA.
In the brown-out bench, where VIN falls at 2 mV/us, BOD rises at 1.29 V. A brown-out that falls faster than about
0.5 mV/us is flagged correspondingly lower. The static thresholds are what the rows hold.

Failures met
~~~~~~~~~~~~

* A single narrow pfet copy (w = 0.5 um, l = 16 um) of the PBIAS diode carried 14.5 nA instead of 2.5 nA,
  because its threshold is about 0.12 V lower than the w = 4 um diode's, and the first cut drew 64 nA. The copies
  became series stacks of the same narrow device.
* pfet_01v8 at w = 1 um falls in a bin whose ss model has a negative Pclm, so that width is not used.
* Wide stacks (w = 2 um, l = 20 um) put 360 um2 of gate on PBIAS and delayed its settling by about 25 us. The
  narrow stacks put 72 um2 there.
* With the first output polarity the second stage was pulled high only by a PBIAS copy, so BOD was low from
  VIN = 0.58 V to 1.05 V in the ramp. The polarity was reversed, so that a dead tail gives BOD high, and the
  34 fF capacitor to VIN was added.
* A sink from NBIAS on the second stage let the PBIAS copy raise it before the tail was up, and at ss_1v50_0C
  the flag released early and glitched high again. It was not used. A 130 fF MIM on the second stage slowed the
  release to 190 us after the ramp at ss_1v50_0C, and was removed.
* A supply ramp that stopped at 1.41 V, inside the hysteresis, released the flag at every corner, because the
  input device on VREF charged the first stage's output before the mirror was on, and the tail coupled into
  the 22 MOhm TAP node. A matched RC on VREF and a smaller capacitor on the first stage did not cure it. A weaker
  second-stage device (a quarter of the mirror's W/L), a smaller mirror and the 35 fF MIM did, at the cost of
  spread: the sigma at VIN rose from about 7.5 mV to 11 mV (3 sigma about 34 mV, against 50 mV).
* The divider was first 45 segments of one unit each. Every res_xhigh_po is a voltage-dependent source in
  ngspice, and a calibration run at tt_1v80_27C took 243 s against 118 s without the flag, run side by side.
  With the units joined into ten segments it took 114 s, and the static thresholds at tt_1v80_27C and
  ff_1v95_70C did not move at 0.1 mV. Matching follows the total area, which is unchanged.
* Closed-loop .dc sweeps of the flag gave the same threshold both ways under signoff's HSPICE compatibility,
  which solves every point afresh, and printed res_xhigh_po "out of range for sqrt" errors, which void a run.
  Nodesets and a transient operating point at every point did not help. The bench now holds BOD (`Testbenches`_).
* At the crossing ss_1v50_0C with every res_xhigh_po 10% long, BOD stays low only from 105.1 us after the ramp
  (``make crossings``, 2026-12-24), against the project's 100 us, since the longer bias resistor slows PBIAS,
  which the flag waits for. It is not mended yet and stands in ``signoff/pending``.

ldo_cal in the system benches
-----------------------------

rtl/ldo_cal.sv holds a two-stage reset synchroniser, three settle cycles, a six-cycle search from bit 5 down to bit
0, and the last cycle that drops CAL and raises DONE. The trim code is offset binary and starts at 32. A trial bit
is kept when CMP is low (the amplifier output above the trip point), since a higher code moves the output down.
A kit clock gate (sky130_fd_sc_hd__dlclkp_1) stops the register clock once DONE is high. PRESET is the XOR of a
flop toggled on the rising edge of the gated clock and one that follows it on the falling edge, so it is high in
the high half of the settle cycles and of each search cycle, cannot glitch, and is low in reset.

A scratch Icarus bench ran the search against a comparator model (CMP high while the code is above a target) for
every target from 0 to 63, with RST_N released 0.3 us after a rising edge: the final code equalled the target in
all 64 cases, and DONE was high by the tenth rising edge after the release. That bench ran the first RTL, with
one settle cycle. By the sequence in the RTL as it is now, DONE rises on the eleventh edge after the release,
which is 397 us into the calibration bench. The logic bench (Calibration logic, below) supersedes this scratch
bench.

In the calibration bench the logic runs through d_cosim (Icarus), as netlist/ldo_logic.sp describes. One
adc_bridge with a single threshold at VIN/2 reads CMP and the buffered CLK and RST_N; a dac_bridge drives each
output at the corner's VIN with 3 ns edges into a kit buf_2 powered from VIN, after one lumped 10 ns delay. The
input buffers and output drivers are fed through a 0 V meter, and the bench prints their supply current beside
iq_ua, which includes it. A monitor counts unknown CAL and TRIM bits, and the bench voids a run on any, on DONE
low at the end, on CAL still high at the end, and on a TRIM or CAL bit more than 10% of VIN from its rail.

The logic's own cells draw nothing in co-simulation, so calibration.iq_ua leaves out their leakage and the
clock input's switching. A second bench, calibration_cells, runs the same deck (bench/calibration_core.sp, shared
with bench/calibration.sp) with the logic as transistors. ``make rtl`` reads the flow's synthesised netlist
(``1_2_yosys.v``, 69 cells) into Yosys, and ``flow/gate_spice.py`` writes each instance as the kit's
standard-cell subcircuit with its pins in the kit's order (``build/logic/ldo_cal_cells.sp``, generated).
netlist/ldo_logic_cells.sp wraps it with the same buffers and meter. Its project rows are quiescent_logic_cells
at tt_1v80_27C, and function_logic_cells, search_code_error and offset_logic_cells at every corner, nominal
sample only. It is not run on the mismatch samples, which hold the output error and the residual offset, in
which the logic has no part, because a run takes about four times as long. Before the fine-step windows
(below), ngspice's own count for one run at tt_1v80_27C, alone on the machine, was 222 s of analysis (6,334
equations, 10,885 time points) against 75 s with the co-simulated logic (2,031 equations, 12,630 time points).
Device evaluation, not the number of steps, set it, and ``.option bypass=1`` took only 13% off a 300 us scratch
run.

At tt_1v80_27C the transistor view calibrated exactly as the co-simulated logic does from the start (code 31,
vout_error_mv 2.79, start-up 416.8 us), and the logic draws 6.26 nA after DONE, against 5.33 nA for the buffers
alone in the co-simulated run, so iq_ua rises from 0.4389 uA to 0.4399 uA. At ss_1v50_0C and ff_1v95_70C four
recorded attempts did not make it calibrate reliably, and the fifth, which resolves the logic's clock edges,
did (extracted amplifier, other blocks as schematic, nominal sample unless named):

.. list-table::
   :header-rows: 1
   :widths: 36 24 40

   * - Logic netlist and run
     - Where
     - Result
   * - Synthesised (``1_2_yosys.v``, 67 cells), PRESET from a clock gate, signoff sim
     - tt_1v80_27C, nominal
     - Code 31, vout_error_mv 2.79, start-up 416.9 us, as co-simulated. The logic draws 6.25 nA after DONE.
   * - Same, in a whole sign-off run with every calibration run on the transistor view
     - ss_1v50_0C and ff_1v95_70C nominal, 24 samples
     - At ss code 15 (13.9 mV, co-simulated 3.23 mV). At ff CAL still high at the end. 11 of 24 samples failed to calibrate, one with the kit's sqrt error.
   * - Routed (``6_final.v``), PRESET from a clock gate
     - Scratch copies of the run decks
     - At ss code 31 (3.24 mV). At ff code 63 (30.1 mV). tt samples 7 and 8 ended at codes 32 and 46 (10.8 mV and 16.0 mV).
   * - Routed, PRESET from flops
     - tt and ff nominal, signoff sim
     - At tt code 16, with the slave latch of the trial[4] flop resting at mid-rail (Q at 1.14 V) and the logic drawing 13.8 uA. At ff the kit's model stopped the run with a sqrt error.
   * - Synthesised (69 cells), PRESET from flops, as in the calibration_cells bench now
     - every corner, signoff sim
     - At tt as co-simulated (above). At ss residual offset 3.67 mV and vout_error_mv 6.79 (co-simulated 0.12 mV and 3.23 mV). At ff the kit's model stopped the run with a sqrt error, and CAL was still high at the end.
   * - Same, with fine-step windows at the clock edges and a transient operating point (the bench now)
     - every corner, signoff sim
     - Every corner ends on the co-simulated code (31, 31 and 32) with search_code_error 0 (Time steps of the transistor view, below).

Code 63 at ff_1v95_70C means that every decision read CMP low, which is what the sense stage gives while PRESET
is high. With PRESET from a clock gate, PRESET rose ahead of the flops' clock tree on the same edge that sampled
CMP, and the sense stage could pull CMP low inside the flops' hold window. The flow does not time that path,
because it runs through the analog sense stage. PRESET is now launched by flops on the register clock (a flop
toggled on the rising edge, XORed with one that follows it on the falling edge), so it reaches the sense stage a
clock-to-output delay after every flop has sampled CMP. The logic bench, the reset test and the co-simulated
calibration give the same results with it. The transistor runs that followed still failed at ss_1v50_0C and
ff_1v95_70C. The cause was ngspice's time steps across the clock edges, not the logic or the kit's cell models,
as the next section shows.

Time steps of the transistor view
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without help, ngspice crosses each 100 ns CLK ramp in one step of 19 ns to 25 ns, and solves the clock, a
flop's clock-to-output and the next flop's input in the same step. Waveforms of the failing runs showed two
results of that. At ss_1v50_0C the D input of TRIM[3] fell within the step in which the clock rose (274.688 us
to 274.707 us), so bit 3 was never tried and the search ended at code 23 against 31 co-simulated. At
ff_1v95_70C the slave latch of the first reset-synchroniser flop closed as its master opened, inside one step
on the falling edge 15 us after the release, and rested at mid-rail for 15 us, drawing 55.7 uA. DONE and five
other flops then flipped together, and CAL stayed high. Every one of the 20 flops has an asynchronous reset
or set and none is read before it is written, so neither result can happen in silicon.

bench/calibration_cells.sp therefore forces short steps near the clock edges in its own ``.control`` block,
which runs before the core's transient. A PWL source that loads nothing (vsteps) gets a breakpoint every
0.5 ns from 40 ns to 58 ns into each rising CLK ramp and from 50 ns to 70 ns into each falling one, from the
falling edge after the release to the falling edge after DONE. That is 23 windows and 899 breakpoints. ngspice
cuts the step to a tenth of the gap after each breakpoint and doubles it from there, so the steps inside a
window are at most 0.27 ns, with a median of 0.08 ns. The co-simulated view keeps the core's time steps, since
a step limit in bench/calibration_core.sp would lengthen all of its runs. The first decision edge (6) and the
edge of DONE (11), both counted in rising edges after the release, are set once at the top of that block, and
the windows and the checks below are derived from them and from the core's CLK and RST_N sources.

The window edges and the step come from a scratch copy of each corner's run deck with windows 20 ns to 85 ns
into every ramp at the same 0.5 ns step, run to 420 us. Its buffer trips, the 90% point of the last edge of
any saved logic node after a trip, and the 10% to 90% edges of the logic's nodes are:

=========================================== ============== ============== ==============
Figure                                      tt_1v80_27C    ss_1v50_0C     ff_1v95_70C
=========================================== ============== ============== ==============
Clock buffer trip, rising ramp              45.5 ns        49.7 ns        45.5 ns
Clock buffer trip, falling ramp             56.1 ns        63.0 ns        55.2 ns
End of the last logic edge after the trip   1.3 ns         3.2 ns         1.1 ns
Clock buffer output edge                    0.65-0.76 ns   1.11-1.16 ns   1.15-1.18 ns
Gated clock edge                            0.30-0.46 ns   0.28-0.82 ns   0.27-0.48 ns
Flop output edges (TRIM[3], trial[3])       0.11-0.27 ns   0.15-0.27 ns   0.13-0.19 ns
Output buffer edges (DONE, CAL, PRESET)     0.08-0.19 ns   0.08-0.20 ns   0.06-0.21 ns
=========================================== ============== ============== ==============

The step is shorter than the clock edges that the flops see and about as long as a flop's output edge. The
output buffers' fastest edges are shorter than the window's step. Within an edge ngspice's own error control
takes the step lower still, which the median shows. The halving check below shows that the result does not
depend on the step.

The check file bench/calibration_cells_checks.sp runs after the core's measures and voids a run in these cases:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Void when
   * - Supply current of the logic, i(v.xlogic.vmeter)
     - above 1 uA on average over any clock phase from the release to the end of the run (62 phases)
   * - T0 to T5, CAL, PRESET and DONE
     - between 20% and 80% of VIN at the start of the rising CLK ramp of any edge from the first after the
       release to DONE
   * - Clock buffer trip
     - less than 2 ns after its window opens or less than 4 ns before it closes, on any windowed ramp
   * - Inputs of the checks
     - a vector missing, or a run that ends before the last decision

It also prints search_code_error, the distance in codes between the final code that the drivers hold at the
end of the run and the code that a correct search keeps from its own decisions. The latter has bit k set when
CMP is below VIN/2 at the start of the rising ramp of decision edge 11 - k. A measure result in ngspice is kept
to seven significant digits, so a trip near 400 us reads to about 0.1 ns. The tests in
tests/test_search_checks.py run the check file on small decks of PWL sources in place of the logic's outputs,
without the kit.

The check file was also appended to scratch copies of the failing runs' decks, without the windows. At
ss_1v50_0C it gave search_code_error = 8 (code 31 kept, 23 final). At ff_1v95_70C it gave 55.5 uA over the
phase from 76.29 us and search_code_error = 35 (code 0 kept, 35 final). The level check found no output
between the limits in either, since the mid-rail latch was inside the logic. Both runs also failed the trip
check, because interpolation across a 20 ns step reads the buffer's trip up to 11 ns early.

The runs below are signoff sim, extracted ldo_erramp, other blocks as schematic, nominal sample, at the commit
"Add the search code error and the residual offset with the logic as transistors as project rows at every
corner" for both views. Both views end on the same code at every corner:

======================== ============ ============ ============ ============ ============ ============
Figure                   tt_1v80_27C               ss_1v50_0C                ff_1v95_70C
------------------------ ------------------------- ------------------------- -------------------------
View                     co-simulated transistors  co-simulated transistors  co-simulated transistors
======================== ============ ============ ============ ============ ============ ============
Final code               31           31           31           31           32           32
vout_error_mv            2.791        2.791        3.235        3.236        2.525        2.526
offset_residual_mv       0.365        0.365        0.122        0.122        0.057        0.057
iq_ua                    0.4389       0.4399       0.2724       0.2733       0.6446       0.6566
startup_us               416.9        416.9        469.0        468.9        394.9        394.9
Logic current, nA        5.33         6.25         0.31         1.22         35.7         47.7
search_code_error        not printed  0            not printed  0            not printed  0
======================== ============ ============ ============ ============ ============ ============

The logic current is i_logic, averaged from 750 us to 850 us after DONE. It holds only the input buffers and
output drivers in the co-simulated view. In the transistor runs the largest average over a clock phase after the
release was 39.5 nA at tt, 26.2 nA at ss and 83.1 nA at ff, no output sat between 20% and 80% of VIN at a
sampling edge, and the clock buffer tripped 45.4 ns to 45.5 ns into a rising ramp and 56.0 ns to 56.1 ns into a
falling one at tt, 49.6 ns to 49.7 ns and 62.9 ns to 63.0 ns at ss, and 45.4 ns to 45.5 ns and 55.2 ns to
55.3 ns at ff. signoff takes a figure well below its limit for one printed in the wrong unit, so the bench
lists offset_residual_mv in as_printed (0.057 mV at ff_1v95_70C is inside one trim step). With that, reruns at
ss_1v50_0C and ff_1v95_70C gave the same figures and met all four rows of the transistor view.

With the window's step halved to 0.25 ns (a copy of the bench with that one line changed, 1,775 breakpoints,
signoff sim), the figures are:

==================== ==================== ==================== ==================== ====================
Figure               ss_1v50_0C, 0.5 ns   ss_1v50_0C, 0.25 ns  ff_1v95_70C, 0.5 ns  ff_1v95_70C, 0.25 ns
==================== ==================== ==================== ==================== ====================
Final code           31                   31                   32                   32
search_code_error    0                    0                    0                    0
vout_error_mv        3.2360               3.2360               2.5265               2.5265
offset_residual_mv   0.12171              0.12172              0.05676              0.05676
iq_ua                0.2733               0.2733               0.6566               0.6566
startup_us           468.94               468.94               394.86               394.86
Time points          14,927               18,816               15,022               18,868
==================== ==================== ==================== ==================== ====================

The transistor view starts from a transient operating point (``optran 0 0 0 1u 100u 0``) instead of Newton's
method from VIN = 0, which at ff_1v95_70C took the voltage-coefficient expression of the divider's bottom
res_xhigh_po segment to the square root of -4.5e7. Gmin stepping then converged, but the error line voided the
run. With VIN at 0, 100 us of transient leaves VREF within 40 uV of its level after 1 ms, and it costs about
2 s of analysis against 14 s for the 1 ms that the other benches use. signoff notes that the operating point
came from a transient. The co-simulated bench keeps Newton's method at t = 0 but with gmin stepping alone
(``.option noopiter`` in the core, added with the changed compensation, whose first run at tt_1v80_27C met the
same square root).

Run time, from the runs' own ``rusage`` lines: at tt_1v80_27C, with the earlier deck run by hand beside the
bench at the same time on the shared machine, the transient took 209.7 s and 10,884 time points before and
305.6 s and 14,994 time points now (307.5 s of analysis with the operating point). The windows add 4,110 points
and 96 s, or 46%. ngspice takes four to five steps between breakpoints 0.5 ns apart, and a step in the windows
costs 23 ms against 19 ms for an average one. The three corners' bench runs above took 14,927 to 15,022 time
points.

The whole sign-off run of the merged circuits (``.ci/run`` on a fresh clone at the commit "Regenerate the model's
record and the seed histogram from the merged netlists", with the mirror equaliser, the smaller boost and the
resistor in series with the compensation) gave these figures, nominal sample, both views:

==================== ========================= ========================= =========================
Figure               tt_1v80_27C               ss_1v50_0C                ff_1v95_70C
==================== ========================= ========================= =========================
Final code           31 and 31                 30 and 30                 32 and 32
vout_error_mv        2.678 and 2.680           2.062 and 2.063           2.367 and 2.368
offset_residual_mv   0.378 (transistors)       0.644 (transistors)       0.061 (transistors)
iq_ua                0.4390 and 0.4395         0.2713 and 0.2722         0.6445 and 0.6564
search_code_error    0                         0                         0
==================== ========================= ========================= =========================

The first figure of each pair is the co-simulated view's and the second the transistor view's. The three
transistor runs took 310 s to 321 s each in that run, with ten simulations sharing the 8 cores.

Re-calibration
~~~~~~~~~~~~~~

bench/recalibration.sp runs the regulator with the co-simulated logic through a first calibration, pulls RST_N
low at 611 us (214 us after DONE), holds it low for 305 us and releases it again 0.3 us after a rising edge of
CLK. The load is held at istartup through the whole 1.45 ms run. The deck has sources of its own, because the
calibration core's reset source and transient are fixed, and it writes its waveforms with wrdata. A post script,
bench/recalibration.py, measures them in Python so that the measure has tests of its own
(tests/test_recalibration.py). It voids a run when RST_N does not rise, fall and rise once each, when DONE is
low as RST_N falls, when DONE is not low and CAL high at the end of the reset, when DONE or CAL is wrong at the
end, when a TRIM or CAL bit is unknown or off its rail, when VOUT is outside the band as RST_N falls, and when
VOUT leaves the band in the last 50 us of the run. The bench has its own configuration, bench/recalibration.toml,
with the three sign-off corners and two printed rows at 50 uA and 1 uA. It lies outside ``signoff/``, since
its six runs would add about 16 core-minutes to CI for a figure that the specification does not bound, and
``make recalibration`` runs it in about 6 minutes with two simulations at a time.

One run of ``signoff sim bench/recalibration.toml recalibration -j 2`` on 2026-12-24, on the circuits of the
commit "Shorten the brown-out bench: a 10 us optran step and a narrower 1 mV window" (extracted ldo_erramp, other
blocks as schematic, nominal sample), gave these figures, which the datasheet states. The case at tt_1v80_27C
and 50 uA comes from a second run of that case alone (Failures met below):

============== ======== ============ ========== ============ ========= ============
Corner         Load     RST_N low    Band lost  Back in band DONE      Peak VOUT
============== ======== ============ ========== ============ ========= ============
tt_1v80_27C    50 uA    0.287 V      0.05 us    369.2 us     335.4 us  1.215 V
tt_1v80_27C    1 uA     0.417 V      1.35 us    373.3 us     335.4 us  1.233 V
ss_1v50_0C     50 uA    0.200 V      0.06 us    382.6 us     335.4 us  1.221 V
ss_1v50_0C     1 uA     0.316 V      1.56 us    397.3 us     335.4 us  1.234 V
ff_1v95_70C    50 uA    0.404 V      0.04 us    357.5 us     335.4 us  1.204 V
ff_1v95_70C    1 uA     0.553 V      1.17 us    364.1 us     335.4 us  1.250 V
============== ======== ============ ========== ============ ========= ============

"Band lost" runs from RST_N falling, and "Back in band" and "DONE" from its release. At each corner and load
the time back in band is within 0.2 us of the start-up of the whole sign-off run less the 11.3 us between the
end of the supply ramp and the release there (380.6 us at tt_1v80_27C and 50 uA, 408.7 us at ss_1v50_0C and
1 uA), since the search starts from the same state. Every re-calibration found the first calibration's code. The
release in this bench comes at the latest clock phase, so these are the longest times for each load and corner.
An earlier run of the same bench, on the amplifier and compensation before the mirror equaliser and the series
resistor, gave 383.5 us to 480.5 us back in band and peaks of 1.350 V to 1.455 V.

Failures met
~~~~~~~~~~~~

* On 2026-12-24 the re-calibration run at tt_1v80_27C and 50 uA failed in its measure: two of its 17,830 time
  points, 1.2513 ms into the run, printed as equal with the deck's ``numdgt=9``, and the script refuses a time
  column that does not rise. The deck now writes 12 digits, and the case gave 369.2 us back in band.
* With the drawn amplifier in the calibration bench, the search at ss_1v50_0C ended at code 15 with 7.2 mV of
  residual offset, on the nominal sample and all eight mismatch samples. The amplifier was still starting when
  bit 5 was tried: the 1,120 um2 input pair loads TAIL with several picofarads while the tail rises past the
  gates, so TAIL reached its level about 150 us into the run, and PU, the gate of the pull-up mirror, came down
  from VIN only by about 206 us. The first decision came at 183 us. The search now waits three settle cycles
  instead of one. With two, sample 1 still ended 2.6 mV off. With three, every sample at ss_1v50_0C calibrates
  (residual at most 0.70 mV), and start-up takes 464 us to 479 us, and 480 us with the bias resistor 10% long
  (calibration runs with the extracted amplifier, signoff sim). After the hand-over VOUT overshoots to about
  1.34 V at ss_1v50_0C, because PU turns the pull-up off slowly, and the overshoot takes most of the
  start-up margin that is left.
* With the equaliser, the sense switch and the new compensation in place, the calibration run at tt_1v80_27C
  and 50 uA printed "Error: -867614 out of range for sqrt" in the divider segment xtop12 during the operating
  point at t = 0, where VIN is 0 V and the load already sinks 50 uA. Gmin stepping then converged, but the error
  line voided the run. None of the three changes alone caused it, and changing the sense switch's size only
  changed the number. The Newton solve from a zero guess takes a first step that is far out of the resistor
  model's range. The calibration core now sets ngspice's noopiter option, so that the t = 0 point is found by
  gmin stepping alone. A scratch copy of the failing deck gave no error with it, and the 24 mismatch runs and
  the three nominal runs at 50 uA then gave none either (`signoff sim`, extracted amplifier).
* With the changed amplifier, compensation and sense switch, the calibration_cells bench at tt_1v80_27C no longer
  calibrates as the co-simulated logic does. With XMEQ driven by PRESET alone it ended at code 34 with DONE
  half a clock period late and PRESET left high; with EQ from PRESET and CAL it ended with DONE low (`signoff
  sim`, nominal sample). A written waveform of the second run showed the reset release followed by PRESET pulses
  and CMP decisions, but TRIM did not move for the first 450 us. The netlists before the change, with the
  noopiter option, still calibrate in that bench (code 31, 2.79 mV, 416.8 us), and the changed netlists
  without the option also end with DONE low, so the option is not the cause. The transistor view's flops, which
  ngspice crosses in single steps of about 20 ns at each clock edge, are the suspect. Not fixed here: the
  co-simulated calibration meets every row, and quiescent_logic_cells and function_logic_cells gave no value.
* With the default d_cosim output delay of 1 ns, the calibration bench printed "time reversal ... in Icarus
  Shim VPI" three times at tt (on clock edges near 244 us, 290 us and 305 us) and up to 15 times in the mismatch
  samples. An output that arrived more than 1 ns after the analog step began forced the step back, and a
  rejected retry then ended behind the time Icarus had already reached. The outputs now carry one lumped delay
  of 10 ns, about a kit flip-flop and buffer at the slow corner, which lets the output be scheduled without
  cutting the step. A 360 us scratch run printed 5 reversals at 1 ns and none at 10 ns or 30 ns, and the
  tt_1v80_27C calibration run with its eight mismatch samples printed none.
* The first unknown-bit monitor was a dac_bridge with out_low = out_high = 0 and out_undef = 1. In a scratch
  deck it read 0 V for an unknown input, because the bridge never ramps between two equal levels. Each bit is
  now XORed with itself first (0 when known, unknown when unknown), and the bridge has out_high = 2 V, which the
  XOR never drives. In the same scratch deck an unknown bit then read 1 V and a 0-to-1 change read 0 V; with a
  patched copy of the RTL that resets TRIM to unknown, the calibration deck (cut to 200 us) printed 6 unknown
  bits and its error line, and the unpatched RTL printed 0.
* PRESET was unknown in Icarus from the assertion of RST_N until CLK first fell, whenever the logic powered up
  with CLK high (design review DR-31). The register clock gate's latch holds an unknown level while CLK is high,
  so the preset gate's clock and latch were unknown too. The reset test found this one unknown output bit. An
  AND with the synchronised reset held PRESET low in reset, and PRESET now comes from flops that the
  synchronised reset clears. With either, the reset test finds none. The calibration
  bench at tt_1v80_27C with this RTL (signoff sim, extracted amplifier, other blocks as schematic) gave
  vout_error_mv 2.79 and startup_us 416.9, the figures of the whole sign-off run before the change, with DONE
  high at the end and a final code of 31.
* A calibration run with the logic as transistors and a 1 us or 400 ns print step (scratch copies of the tt
  run deck) failed: the searches ended at codes 12 and 27 and VOUT did not regulate (vout_error_mv 1021),
  while the 100 ns step gives the co-simulated figures exactly. Each took 117 s of analysis against 222 s at
  100 ns, on a machine under load. In the 400 ns run DONE rose on time but the CAL flop (a dfstp_1) kept its
  state, so the loop never closed: with steps that long a flop can miss its clock edge. The deck keeps the
  100 ns step, and it now also voids a run that ends with CAL high.
* ngspice's control language has no round(), and ">" inside a let is taken as an output redirect. The bench
  uses floor(x + 0.5) and gt.
* A co-simulation image of the wrong top module (ldo_cal instead of ldo_cal_cosim) loaded without any message,
  every logic output stayed low, and the calibration deck printed its figures (scratch copy of the project with
  the image path changed, tt_1v80_27C). signoff rejects a missing image file before the run, and an image that
  Icarus cannot read gives the "mismatched XSPICE/co-simulator input counts" warning, which voids the run. The
  calibration bench now also prints an error line when DONE is low at the end of the run, and signoff voided
  the run with the wrong image and with the unreadable one. The unchanged project passed with DONE high.
* A scratch copy of the transistor runs with windows from the first rising edge after the release still drew
  55.5 uA on average over the clock phase from 76.3 us at ff_1v95_70C, the falling edge 15 us after the
  release. There the slave latch of the reset synchroniser closes as its master opens, and that edge had no
  window. The windows now begin with the falling edge after the release, and the same corner then drew at
  most 83 nA over any phase.
* With the breakpoint source added and no transient operating point, the operating point at ff_1v95_70C still
  needed gmin stepping, but printed no square-root error (a scratch copy run for 2 us). The error depends on
  the path that Newton's method takes, so a deck that happens to avoid it is no fix. The transistor view
  starts from a transient operating point, which takes no Newton step from the zero guess.
* In ngspice's control language ``vector(n)`` holds 0 to n - 1, not zeros, and ``$&name[i]`` is not
  substituted inside an echo. The checks start from ``0 * vector(n)`` and print scalars only.

Calibration logic
-----------------

The logic bench (bench/ldo_cal_tb.sv) runs rtl/ldo_cal.sv in Icarus with the kit's functional cell models and a
behavioural comparator, and compares every output with the sequence below in the middle of each half period.
Cycles count the rising CLK edges after RST_N is released.

=================== ======================== ===== ====== =====================
After edge          TRIM                     CAL   DONE   PRESET in high phase
=================== ======================== ===== ====== =====================
Reset, 1 and 2      32                       1     0      low
3 and 4             32                       1     0      high
5 to 10             trial of bit 5 down to 0 1     0      high
11 and later        final code               0     1      low
=================== ======================== ===== ====== =====================

PRESET is low in every low phase. TRIM, CAL and DONE may move only within 50 ns of a rising edge, PRESET may rise
only after a rising edge and fall only after a falling edge, and each case must count exactly eight PRESET pulses.
Asserting RST_N must bring back the reset levels within 10 ns.

The comparator puts its balance point 0.1 step above each target code from 0 to 63, so that the target's own
trial is kept by a small margin, or 0.1 step below the next code, so that the next trial is dropped by a small
margin. The search must end on the target either way. CMP is given 2 us after PRESET falls and is unknown while
PRESET is high, after TRIM moves and once CAL is low, so a decision taken at the wrong time reaches TRIM as an
unknown bit. Each of the 128 searches runs with RST_N released at seven phases of CLK (1 ns and 100 ns after a
rising edge, a quarter period, 1 ns either side of the falling edge, three quarters, and 1 ns before the next
rising edge), idles for three cycles, and ends with RST_N asserted at another of those phases.

The reset test (bench/ldo_cal_reset_tb.sv) powers up two instances, one with CLK high and one with CLK low, with
every state unknown. RST_N goes from unknown to low 1 ns in, and from 10 ns later every output bit is checked on
each change and every 50 ns, through the search, three idle cycles, a second reset in a high CLK phase and a second
search.

=========================== ================================ =========================================
Check                       Result                           Run
=========================== ================================ =========================================
Logic bench                 0 failures in 897 cases          signoff sim signoff/ldo.toml logic
Reset test                  0 unknown output bits            the same run
search_sign fault           896 failures in 897 cases        the bench on a patched copy of the RTL
=========================== ================================ =========================================

The flow (flow/config.mk, flow/constraint.sdc and flow/run_flow.py) takes the logic through the stock ORFS flow
for sky130hd. `make synth` leaves the gate-level netlist at build/flow/results/sky130hd/ldo_cal/base/1_2_yosys.v
(LOGIC_NETLIST in the Makefile), and the flow script places and routes it on an 80 um by 80 um die. The flow
repairs and times the slow (ss_n40C_1v44) and fast (ff_n40C_1v95) Liberty corners, the kit's nearest outside the
logic's 1.5 V to 1.95 V and 0 C to 70 C, with a hold margin of 0.2 ns. The script then times the routed block
with OpenRCX parasitics, propagated clocks and a 5% derate (early 0.95, late 1.05) at both corners.

The SDC puts the 32.768 kHz clock on CLK and gives every input an edge of 1.2 ns, which is the kit input buffers'
output edge when they are driven by the bench's 100 ns edges (DR-18, see the failures below). CMP may move from
the rising edge and must settle 100 ns before the next one. TRIM, CAL and DONE must settle by the falling edge,
and PRESET must fall within 1 us of it. RST_N is a false path, since a two-stage synchroniser releases it.

The figures below come from the flow bench in the whole sign-off run of `.ci/run` on a clean clone at the
commit "Name the run-time record as the cover of the planted faults' time in the design review", with PRESET
launched by flops. At the commit that added the flow script, with PRESET from a clock gate, the same bench gave
996 um2, 96.0 ns and 99.0 ns of setup slack and 1.10 ns and 0.216 ns of hold slack, and the flow took 63 s of
the bench's 66 s on the shared machine, with two threads.

========================================= ===================
Figure                                    Result
========================================= ===================
Cells, without taps and fill              87 (992 um2, 29%)
Routing violations after detail routing   0
Antenna net violations                    0
Slew and capacitance limits broken        0
Setup slack, slow / fast                  95.7 ns / 99.0 ns
Hold slack, slow / fast                   1.07 ns / 0.184 ns
========================================= ===================

The setup slack is CMP's 100 ns budget less its path into the register. At the earlier commit the worst hold
was the synchroniser's second stage at the fast corner, and ORFS's own final report gave the same worst setup
slack (96.00 ns). The final run's timing report does not name its worst hold path, and that was not read.

Compiled by hand against the synthesised netlist (1_2_yosys.v) and the routed one (6_final.v) in place of the RTL,
with the kit's functional cell models, the logic bench and the reset test also gave 0 failures and 0 unknown
output bits. These runs have no cell delays and are not part of the logic bench.

Failures met
~~~~~~~~~~~~

* With the bench's 100 ns edges stated as the input transition, the flow stopped in clock-tree synthesis
  (RSZ-0060, maximum buffer count) after 102 hold buffers, with PRESET's hold slack at -3.68 ns behind a negative
  clock network delay. The cells' tables end at 1.5 ns, and OpenSTA's extrapolation to 100 ns gave meaningless
  delays. With the kit buffers as driving cells and 100 ns into them, the extrapolated port edges were 1.6 ns to
  1.85 ns, over the cells' 1.5 ns limit. A scratch ngspice deck then drove a kit clkbuf_1, buf_1 and buf_2 with a
  100 ns ramp through 1 kOhm into 5 fF of load. Their 20% to 80% output edges were 0.92 ns, 0.92 ns and 1.10 ns at
  ss, 1.5 V and 0 C, 0.57 ns, 0.57 ns and 0.55 ns at tt, 1.8 V and 27 C, and 0.90 ns, 0.90 ns and 0.76 ns at
  ff, 1.95 V and 70 C. The SDC now states 1.2 ns, and no slew or capacitance limit is broken.

Operating points
----------------

* In the first whole sign-off runs, single runs of the loop, load-step and offset benches were void with "out of
  range for sqrt" in a res_xhigh_po segment of the divider. Their operating points failed the first Newton
  solve from a zero guess, and Newton, gmin stepping or source stepping then drove a segment to kilovolts, where
  the kit's voltage-coefficient expression gives a negative resistance and leaves its range. Setting gminsteps =
  0 (source stepping only) moved the error to other samples rather than removing it.
* The offset, load-step and PSRR benches now find their operating point with a 1 ms transient from a zero state
  (ngspice's optran with the three iterative methods off), which never left the model's range. Against the
  gmin-stepping solution, the untrimmed offset of tt sample 1 moved by 10 uV with a 0.5 ms transient, and that
  of tt sample 3 by 2 uV with 1 ms and 1.2 uV with 3 ms; gmin and source stepping themselves differed by 1.3 uV
  on sample 3 (scratch reruns of the decks that sign-off wrote).
* The loop bench cannot use a transient, since its break is a 1 GH inductor. It gives every node of the two
  resistor strings and the loop nodes their closed-loop levels with .nodeset; at tt the error was then gone and
  two of the three operating points converged without stepping.
* The trim drift bench needs 17 operating points a run, with only the trim sources, CAL and the temperature
  changed between them by alter and option temp. An op in ngspice does not start from the last solution,
  because Newton restarts every transistor from its default bias. From there Newton failed on 9 of the 17 ops of
  one tt run, on every closed-loop op of another, and on a circuit already at its solution. The fallback was a
  further 1 ms transient at the 100 ns step, about 25 s each on a shared machine, and the first version of the
  bench took 5 minutes a run. Each op is now a 1 ms transient from a zero state with Gear and steps of at most
  20 us, about 0.5 s. Its residual offsets agreed within 0.02 uV, and every SENSE level of the search within
  6 uV, with the solutions that dynamic gmin stepping found for the same states (scratch copies of the tt run).
  A run takes 11 s to 14 s. Gmin stepping itself is not used, for the reason given above.
* In the first whole sign-off run with the pass device and the divider drawn, one op of the trim drift bench
  (ff_1v95_70C sample 6, 20 us steps) and the operating point of the brown-out bench's supply deck
  (ss_1v50_0C sample 4, 10 us steps) printed "out of range for sqrt" in a res_xhigh_po segment, the flag's
  resistor in the first and the pass device's compensation resistor in the second, and both runs were void.
  Both reproduced in scratch copies of their run folders with signoff's start-up file. A 100 us supply ramp
  in the optran removed the error but moved the trim drift residuals by 12 mV to 25 mV, since the nodes had
  not settled by its end, so it was not kept. Steps of 5 us removed it in both, and moved the residuals of
  ff_1v95_70C sample 1 by 2 nV. Both benches now take 5 us steps, and all 24 trim drift runs and 27 brown-out
  runs gave values (`signoff sim` of the two benches at every corner).

Longest time step
~~~~~~~~~~~~~~~~~

ngspice takes a transient's print step as its longest step when none is given, so the calibration deck
(``tran 100n 1000u``) never stepped more than 100 ns and the load-step deck (``tran 20n 600u``) never more than
20 ns. With the pass device and divider drawn, the first whole sign-off run on a fresh clone summed to 189.5
minutes of simulation across the four configurations, against the project's 145 core-minutes (Run times). The
decks now give the longest step:

======================= ======= ============================================================================
Deck                    Longest Against the earlier step (scratch copies of the sign-off run folders, and
                        step    ``signoff sim`` of the benches at every corner)
======================= ======= ============================================================================
calibration_core.sp     200 ns  all 30 calibration runs end on the same code; output error within 7 uV,
                                residual offset within 0.1 uV, start-up within 0.03 us, overshoot within
                                0.22 mV; the three transistor-view runs within 6 uV; 44 against 71 minutes
load_step.sp            100 ns  excursion within 0.06 mV and settling within 2 ns at ss_1v50_0C; 2.6
                                against 8.7 minutes
======================= ======= ============================================================================

Failed attempt: a 500 ns step in the calibration deck took 60% of the time at tt_1v80_27C, but ss_1v50_0C
sample 1 ended on code 32 instead of 34 (2.05 mV against 3.72 mV of output error), and so did a 300 ns step. Its
decision at trial code 34 turned, which at that sample lies about one trim step from balance. Steps of 200 ns,
100 ns and 50 ns all end on code 34 (3.716 mV, 3.717 mV and 3.719 mV), so 200 ns was kept. At 200 ns the load
step's excursion moved by 0.9 mV, so that deck keeps 100 ns.

The whole CI run on a fresh clone at the commit with these steps (2026-12-24, 1320 s by its own time line) summed
to 179.9 minutes of simulation, against 189.5 before, and still misses the project's 145 core-minutes. Fourteen
simulations share the 8 cores while the block configurations run, so each run then takes longer than alone: an
estimate that counts each run only for its share of the cores at every moment gives 151.4. The attempts on the
run time:

1. The pass device's 30 fingers merged into one kit instance with m = 30 (a scratch netlist of the extracted
   ldo_pass). The first timings suggested the fingers cost a quarter of a calibration run, but the merged and the
   drawn netlist then took 153 s each side by side, and the same deck alone took 125 s and 98 s on two tries: the
   machine's speed varies more than the difference. Dropped.
2. A 500 ns longest step in the calibration deck (above): a trim code changed. Not kept.
3. The longest steps in the table above, with 5 us operating-point steps in the trim drift and brown-out benches
   (Operating points), which cost back about 6 minutes: 179.9 core-minutes. Kept.

The row stays unmet in the pending list with this figure. The CI time line, 1320 s, stays within its 30
minutes.

Model
-----

The model (model/ldo_model.py) predicts the calibrated output error of one part from a few block figures. The
untrimmed offset is INN less REF in closed loop at code 32 and 50 uA. Bit k of the trim removes its weight w_k
from that offset, and the code is offset binary, so the offset left at code c is the untrimmed offset less the
sum of w_k times the change of bit k from code 32. The search runs as the logic does: from bit 5 down, a trial
bit is kept while the offset left at the trial code is positive, because OUT is then above the sense trip point
and CMP is low. It ends on the highest code that leaves a positive offset, so the quantisation residual lies
between zero and one step. VOUT follows INN divided by the feedback ratio. The load and line terms are the lowest
and highest VOUT in the 1 uA window and in the window after VIN moves to the far end of its range, each against
VOUT at 50 uA, at code 32 and with the same timing as the calibration bench. The output error is the largest
deviation from 1.2 V in the three windows after the trim is applied.

The divider ratio is read from netlist/ldo_divider.sp: the model traces each leg's chain of res_xhigh_po segments
from VOUT to FB and from FB to VSS and takes each segment's body resistance from the kit's equation. Its mismatch
comes from the kit's body coefficient (sw_mm_sky130_fd_pr__res_xhigh_po, 4.64% um), drawn for every segment on
its own. For 12 segments of 0.35 um by 357 um a leg the ratio's sigma is 4.24e-4, or 1.02 mV at VOUT.

The trim follows n Vt, so the bit weights scale with absolute temperature while the threshold mismatch is held
constant. The drift figure searches at one end of 0 C to 70 C and applies the code at the other, in both
directions, and keeps the larger residual.

The output noise is integrated from the .noise spectrum of VOUT, with the resistors' noise on (`set
enable_noisy_r` in the configuration), in closed loop at code 32 and 1 uA. Between two points of the spectrum
the power density is taken as a power law, which is exact for white and 1/f noise. The band is 10 Hz to 100 kHz.
The bench also integrates the whole sweep (1 Hz to 1 MHz) and stops when that differs from ngspice's own total by
more than 2%. The noise is reported beside the output error and is not added to it, since ngspice's devices are
silent in the transient that the model is compared with.

Model bench
~~~~~~~~~~~

The model bench is a command bench (`python3 -m model.bench`) that lists the six blocks. At each corner and
sample it writes four decks into its run folder, each with signoff's header and cell netlist, and runs them in
turn with one ngspice process.

=========== ============================================================================ ================
Deck        What it gives                                                                Time a run
=========== ============================================================================ ================
codes       untrimmed offset, divider ratio, and the offset at codes 33, 34, 36, 40, 48   21 s to 29 s
            and 31, 120 us each, averaged over the last 20 us
regulation  VOUT at 50 uA, then the 1 uA window, then the far-supply window              11 s to 16 s
noise       output noise spectrum                                                        4 s to 7 s
calibration bench/calibration.sp, read as it stands                                      67 s to 94 s
=========== ============================================================================ ================

Each model deck has one optran operating point and then one analysis, and holds the calibration deck's instances
in its order (xload, then xdut), taken from the calibration deck itself, with bench sources in place of the logic.
The kit draws mismatch per instance in that order, so both decks simulate the same part. The calibration deck is
read with its includes, the blocks that the cell netlist already holds are left out, $ROOT becomes the project
root, and the Icarus image is linked into the run folder, as signoff does for a plain deck. Kit standard cells
that the cell netlist does not hold come from the kit's library. The bench stops with a non-zero exit on any
ngspice error, a failed measure or a missing figure.

The bench prints gap_mv (the model's output error less the transistors', as a magnitude), predicted_error_mv,
transistor_error_mv, and the predicted trim code beside the code that the calibration found. It also prints the
untrimmed offset that the calibration implies (its residual at 50 uA plus the trim of its code, with the model's
weights) beside the one from the codes deck. A run takes about 2 minutes on a shared machine, most of it the
calibration deck, so the row's 12 runs add about 26 core-minutes to CI.

Agreement
~~~~~~~~~

The row model_agreement (4 samples at each of three corners) met its 3 mV limit in one run of `signoff sim
signoff/ldo.toml model --corner tt_1v80_27C,ss_1v50_0C,ff_1v95_70C --samples 4 -j 2`, which took 11 min 44 s
with two simulations at a time, on the extracted ldo_erramp with the other blocks as schematic. Untrimmed is the
codes deck's offset and Implied the untrimmed offset that the same sample's calibration implies, Code the
predicted trim code and Found the one that the calibration found. Model and Transist. are the output errors.
The offsets, errors and gaps are in mV.

==================== ========== ============ ====== ====== ========= ========= ======
Corner, sample       Untrimmed  Implied      Code   Found  Model     Transist. Gap
==================== ========== ============ ====== ====== ========= ========= ======
tt_1v80_27C 1        2.353      2.328        37     37     1.56      2.61      1.06
tt_1v80_27C 2        -1.073     -1.141       29     29     3.11      2.94      0.17
tt_1v80_27C 3        -1.913     -1.980       27     27     2.90      3.24      0.34
tt_1v80_27C 4        0.389      0.347        32     32     2.88      3.69      0.81
ss_1v50_0C 1         2.099      1.979        36     36     3.07      1.70      1.36
ss_1v50_0C 2         -1.295     -1.499       29     29     2.74      3.41      0.67
ss_1v50_0C 3         -2.130     -2.373       27     27     3.07      3.37      0.31
ss_1v50_0C 4         0.161      -0.039       32     31     2.94      1.71      1.22
ff_1v95_70C 1        2.457      2.459        37     37     2.01      3.03      1.02
ff_1v95_70C 2        -0.956     -0.979       30     29     2.87      3.82      0.95
ff_1v95_70C 3        -1.788     -1.811       27     27     3.78      4.25      0.47
ff_1v95_70C 4        0.517      0.516        33     33     2.66      3.48      0.82
==================== ========== ============ ====== ====== ========= ========= ======

The untrimmed offsets agree within 0.07 mV at tt_1v80_27C and ff_1v95_70C and within 0.24 mV at ss_1v50_0C,
against 1.04 mV of sample-to-sample sigma, so the decks and the calibration simulate the same part. The offset
bench's samples 1 and 2 at tt_1v80_27C (2.354 mV and -1.073 mV) equal the codes deck's, since that bench has the
same instance order. Two predicted codes are one step off, both on parts whose offset lies near a code boundary.

The record
~~~~~~~~~~

model/block_parameters.json is generated by ``make model-record`` (model/record.py). The target runs the model
bench at tt_1v80_27C with mismatch off (``signoff sim signoff/ldo.toml model --corner tt_1v80_27C --samples 0``)
and then 30 samples of the offset bench at the same corner (``signoff sim signoff/ldo.toml offset --corner
tt_1v80_27C --samples 30 -j 2``), each in its own folder under build/model_record/, and takes about 4 minutes. It
reads the block figures and the noise from the model bench's parameters.json, the model's check on the same
sample from that bench's log, and each sample's untrimmed offset from the offset runs' logs, and stops on a
missing, failed or unreadable run. The mean untrimmed offset is the nominal sample's, and the sigma is that of
the 30 samples with n - 1 in the denominator. The record names both commands, their start and end times in UTC,
what signoff printed, and which blocks the configuration simulates as extracted.

The record also carries a SHA-256 digest of each file that its figures depend on:

* netlist/\*.sp, every netlist, so that a new one also makes the record stale;
* the decks that the two benches read, bench/calibration.sp and bench/offset.sp, with every file that they
  include;
* model/bench.py, which writes the model decks;
* layout/ldo_erramp.py, because the benches simulate the amplifier extracted from the layout it draws.

``make model-seeds`` refuses a record whose digest is missing, garbled or different from the files as they are.
It names each stale file and the target that regenerates the record, and exits with 1. ``make model-check`` does
the same, except that it lets netlist/ldo_divider.sp differ, because it reads the divider as drawn and corrects
the recorded ratio for it. Without that exception the planted divider fault would be refused before it is
predicted. The generator digests the files before and after its runs and writes nothing if they differ.
signoff/ldo.toml is not in the digest, since rows are added to it without any change to the circuit. After a
change to its ``layout`` keys or its ``[spice]`` lines, regenerate the record by hand.

After any change to a file in the digest, run ``make model-record`` and commit the record. Until then ``make
test`` fails in test_committed_record_is_fresh and test_check_passes_clean_and_fails_short, and the planted fault
divider_short_model fails in the sign-off, because its clean copy's ``make model-check`` refuses the record.

On the netlists of the commit "Copy the locked limits with the supply-rejection row's recorded attempts", the
record that ``make model-record`` wrote on 2026-12-23 equals the record before it in every block figure, in the
30 offset samples and their sigma (1.0449 mV), and in the noise (133.14 uV rms). The model bench's nominal sample
again found code 31 on the transistors and predicted 31, with a gap of 0.03 mV. Only the digest and the records
of the runs are new.

With the pass device at l = 0.5 um, the 1.2 MOhm compensation resistor and the brown-out flag in ldo_top, the
record that ``make model-record`` wrote on 2026-12-24 gives an untrimmed offset of -0.046 mV on the nominal
sample, a sigma of 0.849 mV over the 30 offset samples, and 190.3 uV rms of output noise. The model bench's
nominal sample found code 31 on the transistors and predicted 31, with a gap of 0.05 mV. The flag comes last in
ldo_top, so the other blocks keep their mismatch draws, and the sigma matches the record before to two digits
(0.85 mV).

With the pass device and the divider drawn, and the calibration deck's longest step at 200 ns (Longest time
step), the record that ``make model-record`` wrote on 2026-12-24 gives an untrimmed offset of -0.046 mV, a sigma
of 0.848 mV over the 30 offset samples, 187.8 uV rms of output noise and a drawn divider ratio of 0.5 as
extracted. The nominal sample found code 31 on the transistors and predicted 31, with a gap of 0.018 mV.

Failure met: the known-answer test of the record's builder read the drawn ratio from build/extracted/ldo_divider.spice,
which only ``make model-record`` and ``make model-check`` extract, so it passed in a working tree and failed in
the first whole CI run on a fresh clone (FileNotFoundError). The builder now takes the extracted divider's path,
and the test gives it tests/cases/model_divider_extracted.sp, whose ratio the divider test already knows.

Seeds for the datasheet
~~~~~~~~~~~~~~~~~~~~~~~

`make model-seeds` (model/seeds.py) draws 10,000 parts from a fixed seed and writes its figures to
build/model_seeds.json and the histogram below to doc/model_output_error.png. The block figures come from the
record in model/block_parameters.json (The record, above): one run of the model bench at tt_1v80_27C with
mismatch off (the tt header with MC_MM_SWITCH=0), on the extracted ldo_erramp and the other blocks as schematic.
The sigmas are drawn as follows:

* Untrimmed offset: the record's -0.046 mV as the mean, with the sigma of its 30 offset-bench samples at
  tt_1v80_27C (0.848 mV).
* Trim DAC: each of the 63 units with the kit's nfet_01v8 threshold coefficient (3.356 mV um) over its 26 um2,
  turned into current with a slope factor of 1.3 (1.96%), on the record's mean step. The unit area is read from
  the instances XDU<bit>_<index> of netlist/ldo_erramp.sp, continued lines included. The draw stops unless
  there are exactly 2^k units for bit k, all of one gate area.
* Divider: every segment with the kit's body coefficient, as above.

The load and line terms are the record's. The figures come from the model, drawn from the record of
2026-12-24 above:

=================================================== ==========================
Figure (10,000 draws)                               Model
=================================================== ==========================
Output error, mean and sigma                        3.00 mV, 0.86 mV
Output error that 99.73% of draws stay below        5.64 mV
Largest output error                                6.75 mV
Yield against 15 mV                                 100% (no draw above 15 mV)
Residual offset after the swing, 99.73% (3 sigma)   1.00 mV
Largest residual offset after the swing             1.20 mV
Residual offset at the trim temperature, 99.73%     0.52 mV
Trim codes found                                    24 to 39
Output noise, 10 Hz to 100 kHz, 1 uA (the record)   188 uV rms
=================================================== ==========================

The residual after the swing stays below the specification's 2 mV at 3 sigma. The lowest errors sit near
1.3 mV because the far-supply window alone adds 1.1 mV to 2.2 mV at tt.

.. image:: model_output_error.png

Planted divider fault
~~~~~~~~~~~~~~~~~~~~~

tests/faults/divider_short.patch drops the last segment of the lower leg, so the ratio is 11/23. In
`signoff run signoff/ldo.toml --only faults -j 2` the patched copy gave 57.18 mV on function_typical at
tt_1v80_27C, against 2.79 mV on the clean copy, and `make model-check` predicted 57.34 mV and failed with
"model check failed", against 2.76 mV and a pass on the clean copy. That run was stopped while it reran the clean
copy's other rows, so it gave no verdict of its own.

Failures met
~~~~~~~~~~~~

* The first codes deck stepped the code from 48 to 0 to find bit 5, held each code 80 us, and went on to the
  load and line windows in the same transient. After the step to code 0 the offset still moved by about
  0.03 mV every 10 us at the end of its 80 us, and VOUT back at code 32 sat 0.96 mV below its operating-point
  level 100 us later, because VOUT relaxes with the upper leg and its capacitor (31.6 MOhm and 2.5 pF, about
  80 us) after every step. Bit 5 read about 0.2 mV off, the model predicted code 30 where the transistors found
  29 (tt_1v80_27C sample 2), and the load and line windows started from a moving VOUT. The codes deck now steps
  to code 31 (no step of more than 17 codes) and holds each code 120 us, and the load and line windows have a
  deck of their own that starts from a settled operating point.
* Most of the gap that is left comes from the calibration run. Its 50 uA window (600 us to 650 us) lies about
  200 us after the loop closes, and VOUT is still moving there: -0.91 mV at 550 us, -0.16 mV at 600 us and
  +0.23 mV at 649 us against 1.2 V at tt_1v80_27C sample 1 (the bench's calibration deck rerun with its
  waveform written), while INN less REF moved by 0.07 mV. The 1 uA and far-supply windows start from there.
  The model's windows start from a settled operating point, so they leave that tail out. The untrimmed offset
  that the calibration implies differs from the codes deck's by up to 0.24 mV at ss_1v50_0C, which is the
  amplifier's level in calibration against its level in closed loop.
