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
table that signoff leaves in ``build/signoff/crossings/spec/table.md``. The last whole run, with the 1 uA start-up
runs, took 27 minutes while other simulations shared the machine.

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

Every figure below comes from one run of ``make crossings`` on 2026-12-24, 02:18 to 02:48 UTC, on the netlists,
layout script and logic of the commit "Shorten the brown-out bench: a 10 us optran step and a narrower 1 mV
window", while other simulations shared the machine. ldo_erramp is simulated as its extracted layout, as in the
sign-off, and the other blocks as schematic netlists with estimated wire loads. The calibration logic is
co-simulated in Icarus. The phase margin is the worst of codes 0, 32 and 63. The quiescent current has the
specification's limit at the typical corner only, so it is printed here and judged nowhere. The overshoot, the
highest VOUT above 1.2 V from the fall of CAL to the load step at 650 us, and the time after the ramp from which
BOD stays low, are read from each calibration run's log and have no row here. The run's verdict was SIGNOFF
PARTIAL (``--only spec``), with every row met, in 1580 s of its spec check.

.. list-table::
   :header-rows: 1
   :widths: 20 14 58 8

   * - Crossing
     - Bench
     - Figures
     - Result
   * - ss_1v50_0C
     - loop
     - phase margin 83.0 deg at 1 uA, 100.7 deg at 50 uA
     - pass
   * - ss_1v50_0C
     - load_step
     - excursion 141.2 mV, settling 32.8 us
     - pass
   * - ss_1v50_0C
     - calibration
     - output error 2.03 mV, residual offset 0.69 mV, start-up 393.9 us, overshoot 21.1 mV, code 30, quiescent 0.293 uA, BOD low 96.1 us after the ramp
     - pass
   * - ss_1v50_0C
     - calibration, 1 uA
     - start-up 408.7 us, overshoot 33.77 mV, code 30
     - pass
   * - ff_1v50_70C
     - loop
     - phase margin 71.4 deg at 1 uA, 91.6 deg at 50 uA
     - pass
   * - ff_1v50_70C
     - load_step
     - excursion 166.5 mV, settling 20.5 us
     - pass
   * - ff_1v50_70C
     - calibration
     - output error 1.60 mV, residual offset 0.45 mV, start-up 371.0 us, overshoot 25.9 mV, code 31, quiescent 0.458 uA, BOD low 42.4 us after the ramp
     - pass
   * - ff_1v50_70C
     - calibration, 1 uA
     - start-up 384.6 us, overshoot 50.54 mV, code 31
     - pass
   * - ss_1v50_0C_rc_low
     - loop
     - phase margin 72.0 deg at 1 uA, 91.9 deg at 50 uA
     - pass
   * - ss_1v50_0C_rc_low
     - load_step
     - excursion 140.5 mV, settling 18.7 us
     - pass
   * - ss_1v50_0C_rc_low
     - calibration
     - output error 1.72 mV, residual offset 0.25 mV, start-up 380.9 us, overshoot 40.1 mV, code 31, quiescent 0.389 uA, BOD low 68.7 us after the ramp
     - pass
   * - ss_1v50_0C_rc_low
     - calibration, 1 uA
     - start-up 393.1 us, overshoot 55.94 mV, code 31
     - pass
   * - ff_1v95_70C_rc_high
     - loop
     - phase margin 69.1 deg at 1 uA, 93.9 deg at 50 uA
     - pass
   * - ff_1v95_70C_rc_high
     - load_step
     - excursion 171.2 mV, settling 27.9 us
     - pass
   * - ff_1v95_70C_rc_high
     - calibration
     - output error 3.70 mV, residual offset 0.13 mV, start-up 386.3 us, overshoot -0.3 mV, code 32, quiescent 0.519 uA, BOD low 37.3 us after the ramp
     - pass
   * - ff_1v95_70C_rc_high
     - calibration, 1 uA
     - start-up 380.8 us, overshoot 11.81 mV, code 32
     - pass
   * - ss_1v50_0C_res_long
     - loop
     - phase margin 84.3 deg at 1 uA, 101.1 deg at 50 uA
     - pass
   * - ss_1v50_0C_res_long
     - load_step
     - excursion 143.2 mV, settling 35.9 us
     - pass
   * - ss_1v50_0C_res_long
     - calibration
     - output error 2.32 mV, residual offset 0.69 mV, start-up 398.1 us, overshoot 20.5 mV, code 30, quiescent 0.267 uA, BOD low 105.1 us after the ramp
     - listed
   * - ss_1v50_0C_res_long
     - calibration, 1 uA
     - start-up 413.2 us, overshoot 32.29 mV, code 30
     - pass
   * - ss_1v50_0C_res_short
     - loop
     - phase margin 81.3 deg at 1 uA, 100.3 deg at 50 uA
     - pass
   * - ss_1v50_0C_res_short
     - load_step
     - excursion 139.0 mV, settling 29.7 us
     - pass
   * - ss_1v50_0C_res_short
     - calibration
     - output error 1.70 mV, residual offset 0.69 mV, start-up 389.8 us, overshoot 21.7 mV, code 30, quiescent 0.323 uA, BOD low 86.9 us after the ramp
     - pass
   * - ss_1v50_0C_res_short
     - calibration, 1 uA
     - start-up 404.1 us, overshoot 35.44 mV, code 30
     - pass
   * - ff_1v95_70C
     - loop
     - phase margin 62.6 deg at 1 uA, 90.3 deg at 50 uA
     - pass
   * - ff_1v95_70C
     - load_step
     - excursion 169.8 mV, settling 19.1 us
     - pass
   * - ff_1v95_70C
     - calibration
     - output error 2.54 mV, residual offset 0.13 mV, start-up 368.9 us, overshoot 4.2 mV, code 32, quiescent 0.680 uA, BOD low 23.6 us after the ramp
     - pass
   * - ff_1v95_70C
     - calibration, 1 uA
     - start-up 375.5 us, overshoot 50.15 mV, code 32
     - pass
   * - ff_1v95_70C_res_long
     - loop
     - phase margin 63.6 deg at 1 uA, 90.4 deg at 50 uA
     - pass
   * - ff_1v95_70C_res_long
     - load_step
     - excursion 171.7 mV, settling 19.1 us
     - pass
   * - ff_1v95_70C_res_long
     - calibration
     - output error 2.95 mV, residual offset 0.13 mV, start-up 371.2 us, overshoot 2.8 mV, code 32, quiescent 0.625 uA, BOD low 27.0 us after the ramp
     - pass
   * - ff_1v95_70C_res_long
     - calibration, 1 uA
     - start-up 376.7 us, overshoot 47.96 mV, code 32
     - pass
   * - ff_1v95_70C_res_short
     - loop
     - phase margin 61.6 deg at 1 uA, 90.2 deg at 50 uA
     - pass
   * - ff_1v95_70C_res_short
     - load_step
     - excursion 167.6 mV, settling 19.2 us
     - pass
   * - ff_1v95_70C_res_short
     - calibration
     - output error 3.14 mV, residual offset 0.59 mV, start-up 366.1 us, overshoot 11.6 mV, code 31, quiescent 0.748 uA, BOD low 20.1 us after the ramp
     - pass
   * - ff_1v95_70C_res_short
     - calibration, 1 uA
     - start-up 375.0 us, overshoot 60.03 mV, code 31
     - listed


The limits are the specification's: phase margin at least 45 degrees, load-step excursion at most 250 mV and
settling at most 50 us, output error at most 15 mV, residual offset at most 2 mV, and start-up at most 500 us.
The plan's targets are start-up at most 450 us at both loads and settling at most 40 us, and the sign-off holds
the overshoot to 60 mV and the brown-out flag's release to 100 us after the ramp at its three corners.

Every row of the specification and every start-up and settling target was met, and every calibration run ended
at code 30, 31 or 32. The least margins are the start-up at ss_1v50_0C_res_long (413.3 us with 1 uA from the
start, 36.7 us from the plan's 450 us), the load-step settling there (35.9 us) and the phase margin at
ff_1v95_70C_res_short, 1 uA (61.6 degrees). Two of the project's own targets are missed at a crossing, and both
stand in ``signoff/pending``:

* The overshoot after the hand-over at ff_1v95_70C_res_short with 1 uA from the start is 60.03 mV, against the
  plan's 60 mV. With the compensation resistor 10% short and the fast corner's bias, the amplifier's current
  bursts after the hand-over step GATE further than at the sign-off corner (50.1 mV there). It was 27.3 mV on the
  circuits before the pass device moved to 0.5 um and the resistor to 1.2 MOhm (Design notes, ldo_pass).
* At ss_1v50_0C_res_long BOD stays low only from 105.1 us after the ramp, against the project's 100 us. The
  longer bias resistor slows PBIAS, which the flag waits for (96.1 us at ss_1v50_0C).

The lost temperature coefficient moves the resistors the way of ss_1v50_0C_res_long and ff_1v95_70C_res_short,
so both misses lie where the real resistor is expected at the ends of the temperature range.

An earlier run of ``make crossings``, on commit acd9cb7, before the mirror equaliser, the smaller boost and the
resistor in series with the compensation, met every row of the specification but left start-up at 479.9 us at
ss_1v50_0C_res_long, load-step settling at 48.1 us at ff_1v95_70C_rc_high and a phase margin of 48.6 degrees at
ff_1v95_70C_res_short and 1 uA. A run before that, on commit 6ed176a with one settle cycle before the search,
missed the residual offset at ss_1v50_0C (7.24 mV, code 15) and at ss_1v50_0C_res_long (7.18 mV, code 15).
