Run times
=========

The times below were measured in one `.ci/run` on a fresh clone of main with an empty HOME, on 8 cores, on
2026-12-24, at the commit "Give the calibration and load-step decks their longest step, take the operating points
of the trim drift and brown-out benches in 5 us steps, regenerate the model's record, and read the record test's
divider from a test case", whose circuits and benches are the ones this table describes. The time of a run is
taken from its run folder, from signoff's command line to the last change of a file in it, so it includes
ngspice's start and the kit's load. Every run uses one ngspice thread.

CI as a whole took 1320 s by its own time line. The four configurations run side by side: `signoff run
signoff/ldo.toml` with 8 jobs spent 1228 s in its spec check and 70 s on its three planted faults, and the three
block configurations with 2 jobs each finished within the first 10 minutes. Building and `make test` take about a
minute. While the block configurations run, fourteen simulations share the 8 cores, so each run in that time is
slower than alone.

A second `.ci/run` on a fresh clone beside main, at the commit "Share the test case's divider ratio between the
two model tests, ...", whose circuits and benches simulate the same (its changes are to comments, tests and
documents), took 1743 s by its own time line, 57 s inside the 30 minutes, with the same verdicts and the same
figures at the README's precision. Its runs took about 30% longer each (calibration 117 s to 208 s, 82.7 core-minutes), and its simulation
summed to 228.8 core-minutes, 195.8 by share of the cores. The machine's speed varies from run to run by that
much, so the 30-minute time line has little margin, and the tables below are from the faster run.

Total
-----

The simulation in the tables below adds up to 179.9 core-minutes: 147.6 in the system spec check, 3.3 in its
faults and 28.9 in the three block configurations. That is over the project's 145 core-minutes, and stays so in
the pending list (run_time_core_minutes). Counted instead by each run's share of the 8 cores at every moment (a run
among fourteen holds 8/14 of a core), the same runs take 151.4 core-minutes. The attempts to bring the figure
down are in Design notes, Longest time step. The first whole run with the pass device and divider drawn, before
the calibration and load-step decks gave their longest step, added up to 189.5 core-minutes, with calibration at
70.6 and load_step at 8.7.

signoff/ldo.toml
----------------

Every system bench simulates ldo_erramp, ldo_pass and ldo_divider as extracted from their layouts and the other
blocks as schematics.

================= ==== ============== ============ ===============================================================
Bench             Runs Time a run     Core-minutes What sets the count
================= ==== ============== ============ ===============================================================
calibration       30   71 s to 174 s  60.2         3 corners plus 8 samples at each, and 3 runs at 1 uA of load;
                                                   the first eight ran beside the block configurations
model             12   171 s to 202 s 36.7         4 samples at each of 3 corners; 3 model decks and the
                                                   calibration deck a run
trim_drift        24   39 s to 61 s   19.8         8 samples at each of 3 corners, 17 operating points a run
calibration_cells 3    245 s to 259 s 12.5         3 corners, nominal sample, the logic as transistors, with
                                                   fine steps in a window at every clock edge up to DONE
brownout          27   11 s to 19 s   6.3          8 samples at each of 3 corners and the nominal sample at each;
                                                   the flag's static deck and the supply deck a run
offset            8    29 s to 37 s   4.5          8 samples at tt_1v80_27C
load_step         3    57 s to 65 s   3.1          3 corners
loop              6    20 s to 23 s   2.1          3 corners, 1 uA and 50 uA; 3 trim codes a run
flow              1    76 s           1.3          once, the stock flow from synthesis to routing and timing
comparator        1    58 s           1.0          ss_1v50_0C
psrr              1    9 s            0.1          tt_1v80_27C
logic             1    1 s            0.0          once, the Icarus bench and reset test
Total             117                 147.6
================= ==== ============== ============ ===============================================================

The planted faults are bias_copy_wide (the quiescent row, one calibration run, 70 s), brownout_inputs
(brown_out_swept, the brown-out bench at the three corners on the nominal sample, 24 s) and search_sign (the logic
bench after `make rtl synth`, 8 s): 3.3 core-minutes.

Block configurations
--------------------

================================ ==== ============== ============ =================================================
Item                             Runs Time a run     Core-minutes What it is
================================ ==== ============== ============ =================================================
ldo_erramp trim_sweep            3    121 s to 189 s 8.1          one 5.12 ms transient, 64 codes, at each corner
ldo_erramp fault dac_wrong_half  8    252 s in all   10.6         the layout patched and redrawn, trim_sweep at
                                                                  every corner
ldo_pass loop                    6    23 s to 28 s   2.5          3 corners, 1 uA and 50 uA, 3 trim codes a run
ldo_pass fault cc_wrong_node     11   137 s in all   6.1          the layout patched and redrawn, the loop bench
ldo_divider divider              24   under 2 s      0.2          8 samples at each of 3 corners
ldo_divider faults               28   14 s and 5 s   0.8          divider_short (the divider bench) and
                                                                  divider_short_model (`make model-check`)
DRC, LVS, extraction, all three  3    9 s to 14 s    0.5          the kit's KLayout deck, Magic's full rules, Magic
                                                                  and netgen, with the kit cells' netlists
Total                                                28.9
================================ ==== ============== ============ =================================================

Outside CI
----------

`make crossings` runs nine crossings with two simulations at a time. Its last run took 22 minutes (its own record
is in Crossings). `make plots` reruns four benches one at a time in about 10 minutes. `make model-record` took
8 minutes on 2026-12-24, two simulations at a time. `make brownout-spread` took 4 minutes for its 90 runs of the
flag's static deck, two at a time. `make divider-spread` takes about a minute. `make recalibration` took
5.5 minutes for its six 1.45 ms runs, two at a time, while other simulations shared the machine. `make model-seeds`
takes a few seconds.
