Design notes
============

Each block keeps here the failures met while it was designed, with their cause and fix, and the figures that its
own test decks gave. The decks were scratch runs of one block at a time, so the figures are from the schematic
at the corner named, and they are superseded by the sign-off benches wherever those print the same figure.

ldo_bias and ldo_erramp
-----------------------

The bias is eight res_xhigh_po segments (37 MOhm in all) into a diode-connected nfet_01v8, which also sets the
DAC unit current, and a PMOS diode branch for the tail and cascode bias. A resistor into a diode has no
zero-current state, so no start-up circuit is used.

The OTA has an lvt PMOS input pair of 140 um2 per device, a tail of 80 nA, mirrors of ratio 3 into cascoded
outputs, and a class-AB boost. The boost rectifies the difference between a copy of each input-pair load current
and a copy of the output pull-up current and feeds it back with a loop gain below one, so that the output current
grows about threefold only when the amplifier is far from balance. The trim DAC has 63 units and one balancing
unit of 26 um2 each, mirrored from the bias diode and steered by long switches.

Block figures with OUT held at 1.1 V by a servo and 14 pF on OUT, trim code 32:

============================== ============ ============ ============
Figure                          tt 1.8 V 27 C ss 1.5 V 0 C ff 1.95 V 70 C
============================== ============ ============ ============
Bias and OTA supply current     413 nA       289 nA       501 nA
DC gain                         66.9 dB      64.3 dB      67.4 dB
Unity-gain frequency, 14 pF     29.2 kHz     22.2 kHz     32.0 kHz
DAC step at code 32 to 33       0.465 mV     0.462 mV     0.477 mV
DAC range, code 0 and 63        +14.8/-14.6  +14.6/-14.7  +15.3/-14.8
Peak output current up/down     669/513 nA   438/350 nA   837/602 nA
============================== ============ ============ ============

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

====== ==========================================================================================
Rows   Contents
====== ==========================================================================================
15     trim DAC: 13 by 5 units of w = 1.3 um, l = 20 um in a ring of dummies
1      steering switches, the NMOS of the trim inverters, cascode bias diode
3      input-pair loads with their mirror copies, boost NMOS, output cascodes
3      PMOS mirrors, pull-down boost, tail, cascode bias source, PMOS of the trim inverters
====== ==========================================================================================

The left stack holds the input pair's two rows in their own n-well at TAIL. The cell is 232.4 um by 155.4 um
(36,107 um2). With the input pair on top of the other rows it was 204.1 um by 233.7 um (47,694 um2), because the
35 um fingers of the pair left most of the width of their rows empty.

Matching
~~~~~~~~

* Input pair: each side is four fingers of w = 35 um, l = 4 um in a cross-quad, ABBA over BAAB, with a dummy at
  both ends of each row and a tap at the centre of each row. The dummies are tied to TAIL.
* Input-pair loads: each of the two mirror rows holds two DP loads, two DN loads, six OC copies and six UC copies,
  placed symmetrically about the row's centre, which holds one boost copy (XMRUN in one row, XMRDN in the other).
  In the boost row XMRUD stands between two groups of five XMBU units. Each mirror row ends in a dummy.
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

signoff/ldo.toml gives ldo_erramp its layout, so every system bench simulates the extracted amplifier. The
calibration and offset benches pass at tt_1v80_27C with it (figures below), but the calibration at ss_1v50_0C does
not, and that is open. There the search ends at code 15 with 7.19 mV of residual input offset, and in all eight
mismatch samples at 6.45 mV to 8.74 mV, where the schematic ends at code 31 with 0.73 mV. Written waveforms of
both nominal runs show why. DP and DN stay near 0.1 V to 0.2 V, far below their working level of about 0.48 V,
until about 145 us on the schematic and about 160 us on the extracted amplifier, so the search begins on an
amplifier that is still starting. On the extracted one the first trial then drives OUT to VSS one clock later,
and PU, the gate of the 15 pull-up diodes, has not come back from VIN when bit 4 is tried, so bit 4 is rejected
with the input 7 mV on the side that keeps it. The extracted wiring adds little to PU (0.25 pF against several
picofarads of gate), so the amplifier's start-up at ss_1v50_0C, not the layout, sets the margin.

============================================== ================= ============== ============
Figure, extracted ldo_erramp                   tt_1v80_27C       ss_1v50_0C     Time a run
============================================== ================= ============== ============
Calibration, output error                      4.77 mV           13.30 mV       about 60 s
Calibration, residual input offset             0.40 mV           7.19 mV
Calibration, start-up                          467 us            478 us
Offset bench, untrimmed, 8 samples             -1.89 to 2.39 mV  not run        about 13 s
Offset bench, DAC step at code 32, 8 samples   0.435 to 0.460 mV not run
============================================== ================= ============== ============

Sign-off figures
~~~~~~~~~~~~~~~~

The figures below come from `signoff run signoff/ldo_erramp.toml -j 2` on the extracted layout, at the commit
"Follow the layout script in the layout fault". The run took 5 min 34 s with two ngspice processes on a shared
machine, and its verdict was SIGNOFF PASS.

================================================== ============================================================
Check                                              Result
================================================== ============================================================
DRC (the kit's KLayout deck, Magic's full rules)   no violation
LVS                                                188 devices and 13 ports match
Area                                               36,107 um2
Extracted wiring capacitance                       3.76 pF
Trim step, 63 steps, tt_1v80_27C                   0.437 mV to 0.472 mV
Trim step, 63 steps, ss_1v50_0C                    0.409 mV to 0.478 mV
Trim step, 63 steps, ff_1v95_70C                   0.454 mV to 0.488 mV
Trim range, code 0 and code 63, tt_1v80_27C        +14.51 mV and -14.18 mV
Planted fault dac_wrong_half                       caught by trim_step at every corner: odd steps -0.43 mV
                                                   to -0.48 mV, even steps 1.31 mV to 1.43 mV
================================================== ============================================================

The trim sweep is one transient of 5.12 ms with the loop closed at 50 uA, the other blocks as schematic, and the
trim code stepped from 0 to 63 every 80 us by bench sources with 100 ns edges through 1 kOhm. Mismatch was not
simulated in this row.

ldo_pass
--------

The pass device is nfet_03v3_nvt, w = 100 um in ten fingers at l = 0.5 um, with four MIM capacitors of
42 um by 42 um (14.2 pF nominal, 12.6 pF at cap low) from GATE to VSS. MIM was chosen over a MOS capacitor
because it stays linear over the whole swing of GATE, leaks nothing, and follows the kit's cap corners.

================================== ============ ============
Figure, tt, VOUT = 1.2 V            1 uA         50 uA
================================== ============ ============
GATE, l = 0.5 um                    0.924 V      1.070 V
GATE, l = 0.6 um (model bin check)  1.201 V      1.340 V
Output pole with 100 pF             51 kHz       2.16 MHz
================================== ============ ============

At ss_1v50_0C GATE is 1.187 V at 50 uA, which leaves 0.31 V of headroom. With GATE held at VSS during the
search, VOUT rests at 0.38 V at 1 uA and 0.25 V at 50 uA (tt). The output pole at 1 uA is 51 kHz at 27 C and
44 kHz at ff 70 C, below the planned 62 kHz and 54 kHz, because the model's source conductance at 1 uA is only
about 0.83 Id/Vt.

Failures met
~~~~~~~~~~~~

* With w = 50 um the headroom at ss_1v50_0C was 0.28 V, since the ss threshold is about 0.09 V above tt. The
  width was doubled to 100 um (0.31 V). The planned 0.35 V would need several hundred micrometres.
* GATE also rises by 0.16 V from l = 0.5 um to l = 0.59 um inside the same model bin, so l stays at 0.5 um.

ldo_divider
-----------

Each leg is twelve res_xhigh_po segments of w = 0.35 um, l = 357 um (1500 um2 a leg), so the two legs can
interleave in one common-centroid row and every segment takes its own mismatch draw. C_top is 2.5 pF and
C_bottom 2.31 pF, which is C_top less the 0.19 pF that the resistors, the switches and the amplifier input
already put on FB. The ratio at tt is 0.500079, the divider draws 19.0 nA, and the transfer from VOUT to FB
stays within 0.1% from 1 Hz to 100 kHz with 50 fF of amplifier input on FB.

Failures met
~~~~~~~~~~~~

* With equal 1.5 pF capacitors the transfer dipped 4.6% at 30 kHz, because the poly-to-substrate capacitance
  of the resistors and the amplifier input load FB with about 0.19 pF. C_top was raised to 2.5 pF and C_bottom
  cut by 0.19 pF.

ldo_calsw
---------

The INN switches are single NMOS devices (w = 0.42 um, l = 1 um), which pass 0.6 V with 0.3 V of overdrive at
a 1.5 V supply and put no p+ junction on FB. OUT reaches GATE and SENSE through transmission gates, and the
GATE pull-down is an NMOS of l = 4 um.

================================ ========= ============ =============
Figure                            tt        ss_1v50_0C   ff_1v95_70C
================================ ========= ============ =============
INN to FB or REF at 0.6 V         23 kOhm   77 kOhm      18 kOhm
OUT to GATE at GATE = 1.07 V      287 kOhm  0.55 MOhm    39 kOhm
Leakage into GATE and OUT         0.11 pA   0.013 pA     2.2 pA
Leakage into FB and INN           0.004 pA  0.002 pA     0.21 pA
================================ ========= ============ =============

Failures met
~~~~~~~~~~~~

* At ss 1.5 V the OUT to GATE gate peaks at 2.4 MOhm near GATE = 1.0 V, since both devices are below threshold
  at mid-rail. It was kept, because GATE sits at 1.05 V or above at ss and the pole it makes is Ron times the
  capacitance at OUT, above 1 MHz.
* Leakage first read 1.8 pA at every corner. That was ngspice's default gmin across each junction, so leakage
  was measured with gmin = 1e-15 S.

Testbenches
-----------

* The first loop bench held the dummy amplifier's output to OUT through the break inductor alone, so at low
  frequency the dummy fed the returned signal back into OUT and the loop gain read 17 dB at 1 Hz. The dummy's
  output now has 1 F to ground, and the loop gain at 1 Hz reads 59.7 dB (tt, 1 uA, scratch run).

ldo_sense
---------

The sense stage is a ratioed inverter: an nfet_01v8 driver of w = 0.42 um, l = 16 um against a pfet_01v8 load of
l = 12 um whose gate is CALB, so it draws current only while CAL is high. A minimum transmission gate, driven by
PRESET, shorts the inverter's output to its input (SENSE, the amplifier output during the search), which holds
SENSE at the trip point. A second copy of the inverter follows, so that its resting level during the preset is
the same, and a kit nor2 with PRESET and a kit buf_2 regenerate CMP. The NOR holds CMP low during the preset, so
the kit gate never rests at mid-rail. After the search the load is off, the first output is parked low and the
second high, and the stage draws leakage only. CMP is high when SENSE is below the trip point.

Figures from a DC sweep of SENSE with CAL high and PRESET low, one scratch deck of ldo_sense alone on the
schematic with the kit's combined model sections:

=========================================== ========= ============ =============
Figure                                       tt 1.8 V  ss 1.5 V 0 C ff 1.95 V 70 C
=========================================== ========= ============ =============
Trip point (first output equal to SENSE)     1.135 V   0.938 V      1.233 V
SENSE at which CMP crosses VIN/2             1.134 V   0.939 V      1.226 V
Largest slope of the first stage             109       189          49
Supply current at the trip point, CAL high   1.93 uA   0.68 uA      5.72 uA
=========================================== ========= ============ =============

The tt trip point lies between the closed-loop GATE levels at 1 uA and 50 uA (0.92 V and 1.07 V) and the
amplifier output in calibration, so the amplifier is trimmed near the output level at which it works.

ldo_cal and the co-simulation
-----------------------------

rtl/ldo_cal.sv holds a two-stage reset synchroniser, a settle cycle, a six-cycle search from bit 5 down to bit
0, and the last cycle that drops CAL and raises DONE. The trim code is offset binary and starts at 32. A trial bit
is kept when CMP is low (the amplifier output above the trip point), since a higher code moves the output down.
A kit clock gate (sky130_fd_sc_hd__dlclkp_1) stops the register clock once DONE is high, and a second one makes
PRESET from the gated clock, so PRESET is high in the high half of the settle cycle and of each search cycle and
cannot glitch.

A scratch Icarus bench ran the search against a comparator model (CMP high while the code is above a target) for
every target from 0 to 63, with RST_N released 0.3 us after a rising edge: the final code equalled the target in
all 64 cases, and DONE was high by the tenth rising edge after the release. By the sequence in the RTL, DONE
rises on the ninth edge, which is 336 us into the calibration bench. This scratch bench is not the project's logic bench, which is not
built yet.

In the system decks the logic runs through d_cosim (Icarus). One adc_bridge with a single threshold at VIN/2
reads CMP and the buffered CLK and RST_N; a dac_bridge drives each output at the corner's VIN with 3 ns edges
into a kit buf_2 powered from VIN. A monitor counts unknown CAL and TRIM bits, and the calibration bench prints
the count and voids the run on any.

Failures met
~~~~~~~~~~~~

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
* ngspice's control language has no round(), and ">" inside a let is taken as an output redirect. The bench
  uses floor(x + 0.5) and gt.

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
