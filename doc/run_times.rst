Run times
=========

The times below were measured in one `.ci/run` on a fresh clone of main with an empty HOME, on 8 cores, on
2026-12-23, at the commit "Run the calibration with the logic as kit cells in transistors as its own bench at
every corner, with the quiescent figure at tt, and record the transistor attempts", whose circuits and benches
are the ones this table describes. The time of a plain deck's run is taken from its run folder, from signoff's
command line to the log's last change, so it includes ngspice's start and the kit's load, and a command bench's
from its command line to its log's last change. Every run uses one ngspice thread.

CI as a whole took 1165 s. The two configurations run side by side: `signoff run signoff/ldo.toml` with 8 jobs
spent 1029 s in its spec check and 117 s on its four planted faults, while `signoff run signoff/ldo_erramp.toml`
with 2 jobs took about 6 minutes, of which DRC, LVS and extraction took 20 s, the trim sweep's check 173 s (two runs at a time)
and the planted layout fault 192 s. Building and `make test` take under a minute. Ten simulations share the 8 cores, so each run
below is slower than alone: one calibration run at tt_1v80_27C takes 75 s of analysis on an idle machine.

signoff/ldo.toml
----------------

Every system bench simulates the extracted ldo_erramp and the other blocks as schematic.

================= ==== ============== ============ ===============================================================
Bench             Runs Time a run     Core-minutes What sets the count
================= ==== ============== ============ ===============================================================
calibration       30   74 s to 145 s  49.8         3 corners plus 8 samples at each, and 3 runs at 1 uA of load
model             12   141 s to 165 s 31.0         4 samples at each of 3 corners; 3 model decks and the
                                                   calibration deck a run
calibration_cells 3    298 s to 312 s 15.3         3 corners, nominal sample, the logic as transistors
load_step         3    165 s to 171 s 8.4          3 corners
trim_drift        24   12 s to 25 s   6.8          8 samples at each of 3 corners
offset            8    15 s to 20 s   2.3          8 samples at tt_1v80_27C
loop              6    15 s to 23 s   1.9          3 corners, 1 uA and 50 uA; 3 trim codes a run
flow              1    74 s           1.2          once, the stock flow from synthesis to routing and timing
comparator        1    57 s           0.9          ss_1v50_0C
psrr              1    7 s            0.1          tt_1v80_27C
logic             1    1 s            0.0          once, the Icarus bench and reset test
================= ==== ============== ============ ===============================================================

The calibration_cells runs set the end of the spec check: they start with the other calibration runs and take
about five minutes each. The planted faults are cc_wrong_node (the loop bench at every corner), divider_short
(function_typical, one calibration run), divider_short_model (`make model-check`, under a second) and
search_sign (the logic bench after `make rtl synth`).

signoff/ldo_erramp.toml
-----------------------

========================= ==== ============== ===============================================================
Item                      Runs Time a run     What it is
========================= ==== ============== ===============================================================
DRC, LVS, extraction      1    20 s           the kit's KLayout deck, Magic's full rules, Magic and netgen
trim_sweep                3    73 s to 106 s  one 5.12 ms transient, 64 codes, at each corner
fault dac_wrong_half      1    192 s          the layout patched and redrawn, trim_sweep at every corner
========================= ==== ============== ===============================================================

Outside CI
----------

`make crossings` runs nine crossings with two simulations at a time. It took about 14 minutes before the start-up
at 1 uA was added to it, and its nine extra calibration runs are expected to add about 5 minutes (its own record
is in Crossings). `make plots` reruns four benches one at a time in about 10 minutes. `make model-record` took 4
minutes: the model bench's one run at tt_1v80_27C took about 1.5 minutes and the 30 offset samples, two at a time,
about 2.5 minutes. `make recalibration` took 5.5 minutes for its six 1.45 ms runs, two at a time, while other
simulations shared the machine. `make model-seeds` takes a few seconds. The operating-point transient (optran)
takes about 3 s at a 1 us step, against about 12 s at 100 ns, and gives the same operating point, so every bench
uses the 1 us step.
