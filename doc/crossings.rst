Crossings
=========

The sign-off holds every row at three corners: tt_1v80_27C, ss_1v50_0C and ff_1v95_70C. The specification's
ranges also cross in other ways, and ngspice drops the temperature coefficient of res_xhigh_po, so each block's
shortest bench is run once more at the crossings below, outside CI. The crossings have their own configuration,
``bench/crossings.toml``, which defines its corners and restates the specification's limits for the rows it
runs. It lies outside ``signoff/``, so CI never runs it.

Run the crossings with::

    make crossings

The target runs ``signoff run bench/crossings.toml --only spec -j 2``, two simulations at a time, and prints the
table that signoff leaves in ``build/signoff/crossings/spec/table.md``. A whole run took about 14 minutes before
the 1 uA start-up runs were added, and those nine runs are expected to add about 5 minutes.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 18 7 7 9 20 9 30

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Bias current
     - Stands for
   * - ss_1v50_0C
     - ss
     - 1.5 V
     - 0 C
     - high
     - 25.9 nA
     - slow and cold (the sign-off corner)
   * - ff_1v50_70C
     - ff
     - 1.5 V
     - 70 C
     - low
     - 39.4 nA
     - fast and hot at low supply
   * - ss_1v50_0C_rc_low
     - ss
     - 1.5 V
     - 0 C
     - low
     - 34.6 nA
     - passives against transistors
   * - ff_1v95_70C_rc_high
     - ff
     - 1.95 V
     - 70 C
     - high
     - 41.4 nA
     - passives against transistors
   * - ff_1v95_70C
     - ff
     - 1.95 V
     - 70 C
     - low
     - 55.4 nA
     - fast and hot (the sign-off corner), reference for the resistor cases
   * - ss_1v50_0C_res_long
     - ss
     - 1.5 V
     - 0 C
     - high, res_xhigh_po 10% long
     - 23.6 nA
     - the resistor at 0 C
   * - ss_1v50_0C_res_short
     - ss
     - 1.5 V
     - 0 C
     - high, res_xhigh_po 10% short
     - 28.6 nA
     - the resistor at 0 C
   * - ff_1v95_70C_res_long
     - ff
     - 1.95 V
     - 70 C
     - low, res_xhigh_po 10% long
     - 50.6 nA
     - the resistor at 70 C
   * - ff_1v95_70C_res_short
     - ff
     - 1.95 V
     - 70 C
     - low, res_xhigh_po 10% short
     - 61.4 nA
     - the resistor at 70 C

The bias current is the current in each bias branch, from the bias bench.

Benches
-------

Each block is judged by the shortest bench that exercises it. The load-step bench runs at every crossing too,
because the load-step settling has the least margin of the loop's rows.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Block
     - Bench
     - Reason
   * - ldo_bias
     - bias, loop
     - The bias bench (about 1 s) prints the bias current. The loop bench (about 11 s a run) shows the gain and bandwidth that the bias sets.
   * - ldo_erramp
     - loop
     - Phase margin with the DAC at codes 0, 32 and 63.
   * - ldo_pass
     - loop
     - The follower's output pole and the compensation capacitor set the phase margin.
   * - ldo_divider
     - loop
     - The capacitive divider sets the feedback above a few kilohertz.
   * - ldo_calsw
     - calibration
     - The only bench that switches CAL (about 60 s a run).
   * - ldo_sense
     - calibration
     - The only bench that presets and reads SENSE.

The load-step bench takes about 99 s a run. The offset and supply-rejection benches add nothing for these
blocks that the loop and calibration benches do not show, and are not run here.

Rows
----

Each row of the specification that these benches measure is restated with the specification's own limit. The
calibration bench runs twice at every crossing: with 50 uA of load through start-up, and with 1 uA from the start
of the ramp (``at = {istartup = 1e-6}``), as the sign-off's startup_light row does. Both runs are held to the
specification's 500 us start-up.

The plan's targets for Revision 2 are tighter than the specification, and each has a row of its own whose name
begins with ``plan_target`` and whose description says that it is the plan's target. They are judged like the
other rows, so ``make crossings`` fails while one is missed.

.. list-table::
   :header-rows: 1
   :widths: 34 22 12 32

   * - Row
     - Figure
     - Limit
     - Source
   * - startup
     - start-up, 50 uA
     - 500 us
     - specification
   * - startup_light
     - start-up, 1 uA from the start
     - 500 us
     - specification
   * - plan_target_startup
     - start-up, 50 uA
     - 450 us
     - plan's target
   * - plan_target_startup_light
     - start-up, 1 uA from the start
     - 450 us
     - plan's target
   * - load_step_settling
     - load-step settling
     - 50 us
     - specification
   * - plan_target_load_step_settling
     - load-step settling
     - 40 us
     - plan's target

The 50 uA start-up target is written without an ``at`` entry, so it is read from the same calibration run as the
startup row, and the 1 uA target from the same run as startup_light. ``signoff sim bench/crossings.toml
calibration --corner ss_1v50_0C`` ran exactly two calibrations for the four start-up rows.

Resistor 10% long and short
---------------------------

The kit means res_xhigh_po to be about 6% higher at 0 C and 10% lower at 70 C than ngspice gives. The resistor
cases stand in for this by moving the kit's sheet-resistance parameter, sw_sky130_fd_pr__res_xhigh_po_rs, 10%
up and down from its value at the corner (2300 ohm/sq at res high, 1700 ohm/sq at res low). This moves every
res_xhigh_po as temperature would, the divider too, and puts no switch into the product netlists.

Each case sets the parameter in the corner's ``params``, written in the kit's own form with its random term.
ngspice turns every ``.param`` that holds a random function into a function, so ``alterparam`` reports that
the parameter is not found, and a plain number given after the kit's line leaves the kit's value in place. A
second definition of the same form takes effect.

The bias bench shows that the resistance and the bias current move as they should. The expected current ratio is
(VIN - V(NBIAS)) / R, taken with the NBIAS level of each run.

.. list-table::
   :header-rows: 1
   :widths: 24 15 10 15 10 14

   * - Crossing
     - Segment
     - Ratio
     - Bias current
     - Ratio
     - Expected ratio
   * - ss_1v50_0C
     - 5.3436 MOhm
     - 1
     - 25.879 nA
     - 1
     - 1
   * - ss_1v50_0C_res_long
     - 5.8780 MOhm
     - 1.1000
     - 23.615 nA
     - 0.9125
     - 0.9117
   * - ss_1v50_0C_res_short
     - 4.8093 MOhm
     - 0.9000
     - 28.628 nA
     - 1.1062
     - 1.1072
   * - ff_1v95_70C
     - 3.9496 MOhm
     - 1
     - 55.449 nA
     - 1
     - 1
   * - ff_1v95_70C_res_long
     - 4.3446 MOhm
     - 1.1000
     - 50.584 nA
     - 0.9122
     - 0.9113
   * - ff_1v95_70C_res_short
     - 3.5547 MOhm
     - 0.9000
     - 61.374 nA
     - 1.1068
     - 1.1081

Results
-------

Every figure below comes from one run of ``make crossings`` on 2026-12-23, 01:49 to 02:03 UTC, on the
netlists, layout script and logic of commit acd9cb7. ldo_erramp is simulated as its extracted layout, as in the
sign-off, and the other blocks as schematic netlists with estimated wire loads. The calibration logic is
co-simulated in Icarus. The phase margin is the worst of codes 0, 32 and 63. The quiescent current has the
specification's limit at the typical corner only, so it is printed here and judged nowhere.

.. list-table::
   :header-rows: 1
   :widths: 20 12 60 8

   * - Crossing
     - Bench
     - Figures
     - Result
   * - ss_1v50_0C
     - loop
     - phase margin 63.3 deg at 1 uA, 71.0 deg at 50 uA
     - pass
   * - ss_1v50_0C
     - load_step
     - excursion 101.2 mV, settling 33.7 us
     - pass
   * - ss_1v50_0C
     - calibration
     - output error 3.23 mV, residual offset 0.12 mV, start-up 468.9 us, quiescent 0.272 uA
     - pass
   * - ff_1v50_70C
     - loop
     - phase margin 55.3 deg at 1 uA, 66.8 deg at 50 uA
     - pass
   * - ff_1v50_70C
     - load_step
     - excursion 126.5 mV, settling 45.2 us
     - pass
   * - ff_1v50_70C
     - calibration
     - output error 1.80 mV, residual offset 0.36 mV, start-up 418.5 us, quiescent 0.432 uA
     - pass
   * - ss_1v50_0C_rc_low
     - loop
     - phase margin 57.4 deg at 1 uA, 66.8 deg at 50 uA
     - pass
   * - ss_1v50_0C_rc_low
     - load_step
     - excursion 101.4 mV, settling 39.5 us
     - pass
   * - ss_1v50_0C_rc_low
     - calibration
     - output error 1.89 mV, residual offset 0.17 mV, start-up 427.9 us, quiescent 0.362 uA
     - pass
   * - ff_1v95_70C_rc_high
     - loop
     - phase margin 57.1 deg at 1 uA, 70.3 deg at 50 uA
     - pass
   * - ff_1v95_70C_rc_high
     - load_step
     - excursion 127.8 mV, settling 48.1 us
     - pass
   * - ff_1v95_70C_rc_high
     - calibration
     - output error 3.78 mV, residual offset 0.05 mV, start-up 418.2 us, quiescent 0.494 uA
     - pass
   * - ff_1v95_70C
     - loop
     - phase margin 50.0 deg at 1 uA, 65.9 deg at 50 uA
     - pass
   * - ff_1v95_70C
     - load_step
     - excursion 128.0 mV, settling 35.6 us
     - pass
   * - ff_1v95_70C
     - calibration
     - output error 2.52 mV, residual offset 0.06 mV, start-up 394.9 us, quiescent 0.645 uA
     - pass
   * - ss_1v50_0C_res_long
     - loop
     - phase margin 64.0 deg at 1 uA, 71.1 deg at 50 uA
     - pass
   * - ss_1v50_0C_res_long
     - load_step
     - excursion 101.3 mV, settling 36.6 us
     - pass
   * - ss_1v50_0C_res_long
     - calibration
     - output error 3.58 mV, residual offset 0.13 mV, start-up 479.9 us, quiescent 0.249 uA
     - pass
   * - ss_1v50_0C_res_short
     - loop
     - phase margin 62.6 deg at 1 uA, 70.8 deg at 50 uA
     - pass
   * - ss_1v50_0C_res_short
     - load_step
     - excursion 101.2 mV, settling 30.8 us
     - pass
   * - ss_1v50_0C_res_short
     - calibration
     - output error 2.85 mV, residual offset 0.14 mV, start-up 457.9 us, quiescent 0.301 uA
     - pass
   * - ff_1v95_70C_res_long
     - loop
     - phase margin 51.3 deg at 1 uA, 66.0 deg at 50 uA
     - pass
   * - ff_1v95_70C_res_long
     - load_step
     - excursion 128.1 mV, settling 37.4 us
     - pass
   * - ff_1v95_70C_res_long
     - calibration
     - output error 2.95 mV, residual offset 0.06 mV, start-up 399.1 us, quiescent 0.591 uA
     - pass
   * - ff_1v95_70C_res_short
     - loop
     - phase margin 48.6 deg at 1 uA, 65.7 deg at 50 uA
     - pass
   * - ff_1v95_70C_res_short
     - load_step
     - excursion 127.9 mV, settling 33.7 us
     - pass
   * - ff_1v95_70C_res_short
     - calibration
     - output error 3.10 mV, residual offset 0.52 mV, start-up 391.0 us, quiescent 0.711 uA
     - pass

The limits are the specification's: phase margin at least 45 degrees, load-step excursion at most 250 mV and
settling at most 50 us, output error at most 15 mV, residual offset at most 2 mV, and start-up at most 500 us.

Every row was met, and every calibration run ended at code 31 or 32. No block stops working at these crossings.
The least margins are the start-up at ss_1v50_0C_res_long (479.9 us, 20.1 us from the limit, and 469.0 us at
ss_1v50_0C), the load-step settling at ff_1v95_70C_rc_high (48.1 us, 1.9 us from the limit) and the phase margin
at ff_1v95_70C_res_short, 1 uA (48.6 degrees, 3.6 degrees from the limit). The lost coefficient moves the
resistor the way of ss_1v50_0C_res_long and ff_1v95_70C_res_short, and there the load-step settling is 36.6 us,
the start-up 479.9 us and the phase margin at 1 uA 48.6 degrees.

An earlier run, on commit 6ed176a with one settle cycle before the search, missed the residual offset at
ss_1v50_0C (7.24 mV, code 15) and at ss_1v50_0C_res_long (7.18 mV, code 15), while ss_1v50_0C_res_short and
ss_1v50_0C_rc_low, with 11% and 34% more bias, ended at code 31. The three settle cycles of commit acd9cb7
cleared both.

Results on the changed amplifier and compensation
-------------------------------------------------

The amplifier's boost, its mirror equaliser, the sense switch and the compensation changed after the run above
(Design notes, Margin at the corners). The crossings were then rerun bench by bench with `signoff sim
bench/crossings.toml`, not with ``make crossings``, on the circuits of the commit "Place the slow output drift
in the feedback divider", extracted ldo_erramp and the other blocks as schematics. The phase margin is the worst
of codes 0, 32 and 63. The calibration columns are at 50 uA, and the last column repeats the start-up and the
overshoot with 1 uA from the start where it was run (for ss_1v50_0C and ff_1v95_70C, from
``signoff/ldo.toml``, whose corners of those names are the same).

======================== ============ ============== ============================ ================
Crossing                 Phase margin Load step      Calibration at 50 uA         At 1 uA
                         1 / 50 uA,   excursion mV,  error mV, residual mV,       start-up us,
                         deg          settling us    start-up us, overshoot mV    overshoot mV
======================== ============ ============== ============================ ================
ss_1v50_0C               83.8 / 101.4 131.2, 33.6    2.06, 0.64, 411.7, 15.0      411.6, 26.0
ff_1v50_70C              73.2 / 95.0  158.1, 21.7    1.71, 0.37, 378.9, 17.8      385.4, 36.2
ss_1v50_0C_rc_low        76.2 / 94.8  130.3, 19.3    1.80, 0.18, 388.6, 34.2      393.9, 49.0
ff_1v95_70C_rc_high      60.0 / 83.8  159.3, 28.7    3.43, 0.07, 397.6, -0.4      395.3, -0.3
ff_1v95_70C              57.7 / 83.2  158.2, 16.7    2.37, 0.06, 376.6, -0.2      382.9, 15.0
ss_1v50_0C_res_long      84.6 / 101.4 132.5, 36.7    3.94, 0.39, 421.8, 9.7       417.4, 19.9
ss_1v50_0C_res_short     82.8 / 101.3 129.8, 30.4    1.75, 0.63, 405.4, 15.6      not run
ff_1v95_70C_res_long     57.8 / 83.1  159.8, 18.3    2.77, 0.06, 379.6, -0.2      not run
ff_1v95_70C_res_short    57.6 / 83.3  156.2, 16.1    2.97, 0.52, 372.7, 0.8       not run
======================== ============ ============== ============================ ================

Every row of the specification was met, and so were the plan's targets: settling within 40 us, start-up within
450 us and an overshoot within 60 mV wherever they were run. The least margins are the load-step settling at
ss_1v50_0C_res_long (36.7 us), the overshoot at ss_1v50_0C_rc_low with 1 uA (49.0 mV), where the capacitor is
low and GATE slews fastest, and the phase margin at ff_1v95_70C_res_short, 1 uA (57.6 degrees). The bias bench
gave 25.9 nA at ss_1v50_0C and 55.4 nA at ff_1v95_70C, as before.
