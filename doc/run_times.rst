Run times
=========

The times below were measured in one `.ci/run` on a fresh clone of main with an empty HOME, on 8 cores, on
2026-12-23, at the commit "Regenerate the model's record and the seed histogram from the merged netlists", whose
circuits and benches are the ones this table describes. The time of a plain deck's run is taken from its run
folder, from signoff's command line to the log's last change, so it includes ngspice's start and the kit's load,
and a command bench's from its command line to its log's last change. Every run uses one ngspice thread.

CI as a whole took 1222 s. The two configurations run side by side: `signoff run signoff/ldo.toml` with 8 jobs
spent 1137 s in its spec check and 63 s on its four planted faults, while `signoff run signoff/ldo_erramp.toml`
with 2 jobs took about 7.5 minutes, of which DRC, LVS and extraction took 14 s, the trim sweep's check 237 s (two
runs at a time) and the planted layout fault 197 s. Building and `make test` take under a minute. Ten simulations
share the 8 cores, so each run below is slower than alone.

signoff/ldo.toml
----------------

Every system bench simulates the extracted ldo_erramp and the other blocks as schematic. The simulation in the
table adds up to 129.7 core-minutes, against 117.7 in the run before the changes to the amplifier, the
compensation and the transistor view of the logic. That leaves 0.3 core-minutes below the project's 130, so the
next bench or sample added to CI must be paid for elsewhere.

================= ==== ============== ============ ===============================================================
Bench             Runs Time a run     Core-minutes What sets the count
================= ==== ============== ============ ===============================================================
calibration       30   88 s to 173 s  66.6         3 corners plus 8 samples at each, and 3 runs at 1 uA of load
model             12   130 s to 166 s 29.4         4 samples at each of 3 corners; 3 model decks and the
                                                   calibration deck a run
calibration_cells 3    310 s to 321 s 15.8         3 corners, nominal sample, the logic as transistors, with
                                                   fine steps in a window at every clock edge up to DONE
load_step         3    143 s to 149 s 7.3          3 corners
trim_drift        24   13 s to 17 s   5.8          8 samples at each of 3 corners
offset            8    11 s to 12 s   1.6          8 samples at tt_1v80_27C
loop              6    15 s to 16 s   1.5          3 corners, 1 uA and 50 uA; 3 trim codes a run
flow              1    57 s           0.9          once, the stock flow from synthesis to routing and timing
comparator        1    40 s           0.7          ss_1v50_0C
psrr              1    5 s            0.1          tt_1v80_27C
logic             1    1 s            0.0          once, the Icarus bench and reset test
Total             90                  129.7
================= ==== ============== ============ ===============================================================

The co-simulated calibration runs take longer than in the run before (74 s to 145 s). Their time steps are
unchanged: a run at ss_1v50_0C took 11,885 accepted time points on the circuits above against 11,853 before, and
119 s against 109 s when both decks were run side by side on the same machine, so most of the rise comes from the
load of the machine during CI and about a tenth from the circuits. The fine-step windows of the transistor view
add about 4,100 time points, and its runs still set the end of the spec check at a little over five minutes
each. The planted faults are cc_wrong_node (the loop bench at every corner), divider_short (function_typical, one
calibration run), divider_short_model (`make model-check`, under a second) and search_sign (the logic bench
after `make rtl synth`).

signoff/ldo_erramp.toml
-----------------------

========================= ==== ============== ===============================================================
Item                      Runs Time a run     What it is
========================= ==== ============== ===============================================================
DRC, LVS, extraction      1    14 s           the kit's KLayout deck, Magic's full rules, Magic and netgen
trim_sweep                3    101 s to 149 s one 5.12 ms transient, 64 codes, at each corner
fault dac_wrong_half      1    197 s          the layout patched and redrawn, trim_sweep at every corner
========================= ==== ============== ===============================================================

Outside CI
----------

`make crossings` runs nine crossings with two simulations at a time. Its last run took 22 minutes, 42.8
core-minutes of simulation, while other simulations shared the machine (its own record is in Crossings). `make plots` reruns four benches one at a time in about 10 minutes. `make model-record` took 4
minutes: the model bench's one run at tt_1v80_27C took about 1.5 minutes and the 30 offset samples, two at a time,
about 2.5 minutes. `make recalibration` took 5.5 minutes for its six 1.45 ms runs, two at a time, while other
simulations shared the machine. `make model-seeds` takes a few seconds. The operating-point transient (optran)
takes about 3 s at a 1 us step, against about 12 s at 100 ns, and gives the same operating point, so every bench
uses the 1 us step.
