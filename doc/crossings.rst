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
     - The bias bench (about 1 s) prints the bias current. The loop bench (14 s to 25 s a run) shows the gain and bandwidth that the bias sets.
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
     - The only bench that switches CAL (181 s to 255 s a run).
   * - ldo_sense
     - calibration
     - The only bench that presets and reads SENSE.

The load-step bench takes 282 s to 389 s a run. These times are of the run in Results below, six runs at a time
on eight cores, with the pass device and the divider extracted. The offset and supply-rejection benches add nothing for these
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

Every figure below comes from one run of ``signoff run bench/crossings.toml --only spec -j 6`` (the command that
``make crossings`` runs, with six runs at a time instead of two) on 2026-12-24, 06:10 to 06:32 UTC, on the
netlists, layout scripts and logic of the commit "Fold the divider into twelve segments a leg, so that the system
benches stay fast, retrim its bottom capacitor, and regenerate the model's record". ldo_erramp, ldo_pass and
ldo_divider are simulated as extracted from their layouts, as in the sign-off, and the other blocks as schematic
netlists with estimated wire loads. The calibration logic is co-simulated in Icarus. The phase margin is the worst
of codes 0, 32 and 63. The quiescent current has the specification's limit at the typical corner only, so it is
printed here and judged nowhere. The overshoot, the highest VOUT above 1.2 V from the fall of CAL to the load step
at 650 us, and the time after the ramp from which BOD stays low, are read from each calibration run's log and
have no row here. The run's verdict was SIGNOFF PARTIAL (``--only spec``), with every row met, in 1298 s of its
spec check.

.. list-table::
   :header-rows: 1
   :widths: 20 14 58 8

   * - Crossing
     - Bench
     - Figures
     - Result
   * - ss_1v50_0C
     - loop
     - phase margin 84.5 deg at 1 uA, 102.0 deg at 50 uA
     - pass
   * - ss_1v50_0C
     - load_step
     - excursion 143.3 mV, settling 34.5 us
     - pass
   * - ss_1v50_0C
     - calibration
     - output error 2.83 mV, residual offset 0.68 mV, start-up 409.7 us, overshoot 13.1 mV, code 30, quiescent 0.289 uA, BOD low 96.1 us after the ramp
     - pass
   * - ss_1v50_0C
     - calibration, 1 uA
     - start-up 411.5 us, overshoot 26.04 mV, code 30
     - pass
   * - ff_1v50_70C
     - loop
     - phase margin 73.3 deg at 1 uA, 93.3 deg at 50 uA
     - pass
   * - ff_1v50_70C
     - load_step
     - excursion 168.6 mV, settling 21.8 us
     - pass
   * - ff_1v50_70C
     - calibration
     - output error 2.64 mV, residual offset 0.45 mV, start-up 369.7 us, overshoot 16.4 mV, code 31, quiescent 0.453 uA, BOD low 42.4 us after the ramp
     - pass
   * - ff_1v50_70C
     - calibration, 1 uA
     - start-up 385.9 us, overshoot 40.70 mV, code 31
     - pass
   * - ss_1v50_0C_rc_low
     - loop
     - phase margin 74.0 deg at 1 uA, 93.7 deg at 50 uA
     - pass
   * - ss_1v50_0C_rc_low
     - load_step
     - excursion 142.5 mV, settling 20.0 us
     - pass
   * - ss_1v50_0C_rc_low
     - calibration
     - output error 2.68 mV, residual offset 0.25 mV, start-up 380.7 us, overshoot 30.7 mV, code 31, quiescent 0.384 uA, BOD low 68.7 us after the ramp
     - pass
   * - ss_1v50_0C_rc_low
     - calibration, 1 uA
     - start-up 394.5 us, overshoot 46.64 mV, code 31
     - pass
   * - ff_1v95_70C_rc_high
     - loop
     - phase margin 69.8 deg at 1 uA, 94.3 deg at 50 uA
     - pass
   * - ff_1v95_70C_rc_high
     - load_step
     - excursion 173.5 mV, settling 29.2 us
     - pass
   * - ff_1v95_70C_rc_high
     - calibration
     - output error 4.13 mV, residual offset 0.12 mV, start-up 395.5 us, overshoot -1.4 mV, code 32, quiescent 0.516 uA, BOD low 37.3 us after the ramp
     - pass
   * - ff_1v95_70C_rc_high
     - calibration, 1 uA
     - start-up 395.1 us, overshoot 3.30 mV, code 32
     - pass
   * - ss_1v50_0C_res_long
     - loop
     - phase margin 85.8 deg at 1 uA, 102.4 deg at 50 uA
     - pass
   * - ss_1v50_0C_res_long
     - load_step
     - excursion 145.3 mV, settling 37.8 us
     - pass
   * - ss_1v50_0C_res_long
     - calibration
     - output error 3.14 mV, residual offset 0.68 mV, start-up 416.0 us, overshoot 12.5 mV, code 30, quiescent 0.264 uA, BOD low 105.1 us after the ramp
     - listed
   * - ss_1v50_0C_res_long
     - calibration, 1 uA
     - start-up 416.4 us, overshoot 24.57 mV, code 30
     - pass
   * - ss_1v50_0C_res_short
     - loop
     - phase margin 82.8 deg at 1 uA, 101.7 deg at 50 uA
     - pass
   * - ss_1v50_0C_res_short
     - load_step
     - excursion 141.0 mV, settling 31.2 us
     - pass
   * - ss_1v50_0C_res_short
     - calibration
     - output error 2.49 mV, residual offset 0.68 mV, start-up 403.5 us, overshoot 13.7 mV, code 30, quiescent 0.319 uA, BOD low 86.9 us after the ramp
     - pass
   * - ss_1v50_0C_res_short
     - calibration, 1 uA
     - start-up 406.6 us, overshoot 27.69 mV, code 30
     - pass
   * - ff_1v95_70C
     - loop
     - phase margin 63.9 deg at 1 uA, 91.2 deg at 50 uA
     - pass
   * - ff_1v95_70C
     - load_step
     - excursion 172.0 mV, settling 18.6 us
     - pass
   * - ff_1v95_70C
     - calibration
     - output error 3.54 mV, residual offset 0.12 mV, start-up 375.7 us, overshoot -0.5 mV, code 32, quiescent 0.673 uA, BOD low 23.6 us after the ramp
     - pass
   * - ff_1v95_70C
     - calibration, 1 uA
     - start-up 375.7 us, overshoot 39.95 mV, code 32
     - pass
   * - ff_1v95_70C_res_long
     - loop
     - phase margin 64.7 deg at 1 uA, 91.3 deg at 50 uA
     - pass
   * - ff_1v95_70C_res_long
     - load_step
     - excursion 174.1 mV, settling 18.9 us
     - pass
   * - ff_1v95_70C_res_long
     - calibration
     - output error 3.92 mV, residual offset 0.13 mV, start-up 378.7 us, overshoot -0.6 mV, code 32, quiescent 0.619 uA, BOD low 27.0 us after the ramp
     - pass
   * - ff_1v95_70C_res_long
     - calibration, 1 uA
     - start-up 377.0 us, overshoot 37.80 mV, code 32
     - pass
   * - ff_1v95_70C_res_short
     - loop
     - phase margin 62.9 deg at 1 uA, 91.1 deg at 50 uA
     - pass
   * - ff_1v95_70C_res_short
     - load_step
     - excursion 169.8 mV, settling 18.7 us
     - pass
   * - ff_1v95_70C_res_short
     - calibration
     - output error 4.15 mV, residual offset 0.59 mV, start-up 371.5 us, overshoot 1.7 mV, code 31, quiescent 0.741 uA, BOD low 20.1 us after the ramp
     - pass
   * - ff_1v95_70C_res_short
     - calibration, 1 uA
     - start-up 375.2 us, overshoot 49.94 mV, code 31
     - pass


The limits are the specification's: phase margin at least 45 degrees, load-step excursion at most 250 mV and
settling at most 50 us, output error at most 15 mV, residual offset at most 2 mV, and start-up at most 500 us.
The plan's targets are start-up at most 450 us at both loads and settling at most 40 us, and the sign-off holds
the overshoot to 60 mV and the brown-out flag's release to 100 us after the ramp at its three corners.

Every row of the specification and every start-up and settling target was met, and every calibration run ended
at code 30, 31 or 32. The least margins are the load-step settling at ss_1v50_0C_res_long (37.8 us, 2.2 us from
the plan's 40 us), the start-up there (416.4 us with 1 uA from the start, 33.6 us from the plan's 450 us) and the
phase margin at ff_1v95_70C_res_short, 1 uA (62.9 degrees). The overshoot after the hand-over with 1 uA from the
start is highest at ff_1v95_70C_res_short, 49.9 mV against the 60 mV. One of the project's own targets is missed
at a crossing, and stands in ``signoff/pending``:

* At ss_1v50_0C_res_long BOD stays low only from 105.1 us after the ramp, against the project's 100 us. The
  longer bias resistor slows PBIAS, which the flag waits for (96.1 us at ss_1v50_0C). The flag and the bias are
  schematics in both runs, and the figure is the same as before the pass device and the divider were drawn.

The run before, on the commit "Shorten the brown-out bench: a 10 us optran step and a narrower 1 mV window", with
only ldo_erramp extracted and the pass device and divider as schematics, also missed the overshoot at
ff_1v95_70C_res_short with 1 uA from the start, 60.03 mV against 60 mV. With the drawn divider and its retrimmed
bottom capacitor the hand-over leaves VOUT lower (Design notes, ldo_divider), and that overshoot is 49.9 mV.

The lost temperature coefficient moves the resistors the way of ss_1v50_0C_res_long and ff_1v95_70C_res_short,
where the real resistor is expected at the ends of the temperature range, and the miss lies at the first of them.

An earlier run of ``make crossings``, on commit acd9cb7, before the mirror equaliser, the smaller boost and the
resistor in series with the compensation, met every row of the specification but left start-up at 479.9 us at
ss_1v50_0C_res_long, load-step settling at 48.1 us at ff_1v95_70C_rc_high and a phase margin of 48.6 degrees at
ff_1v95_70C_res_short and 1 uA. A run before that, on commit 6ed176a with one settle cycle before the search,
missed the residual offset at ss_1v50_0C (7.24 mV, code 15) and at ss_1v50_0C_res_long (7.18 mV, code 15).
