Run times
=========

The times below were measured in one `.ci/run` on a fresh clone of main with an empty HOME, on 8 cores, on
2026-12-24, at the commit "Shorten the brown-out bench: a 10 us optran step and a narrower 1 mV window", whose
circuits and benches are the ones this table describes. The time of a plain deck's run is taken from its run
folder, from signoff's command line to the last change of a file in it, so it includes ngspice's start and the
kit's load, and a command bench's likewise. Every run uses one ngspice thread.

CI as a whole took 1201 s. The two configurations run side by side: `signoff run signoff/ldo.toml` with 8 jobs
spent 1089 s in its spec check and 88 s on its five planted faults, while `signoff run signoff/ldo_erramp.toml`
with 2 jobs took about 7 minutes, of which DRC, LVS and extraction took 15 s, the trim sweep's check 199 s (two
runs at a time) and the planted layout fault 198 s. Building and `make test` take under a minute. Ten
simulations share the 8 cores, so each run below is slower than alone.

signoff/ldo.toml
----------------

Every system bench simulates the extracted ldo_erramp and the other blocks as schematic, the brown-out flag
among them. The simulation in the table adds up to 126.2 core-minutes, against 129.7 in the run before the flag
was added, and leaves 18.8 core-minutes below the project's 145.

================= ==== ============== ============ ===============================================================
Bench             Runs Time a run     Core-minutes What sets the count
================= ==== ============== ============ ===============================================================
calibration       30   82 s to 135 s  55.8         3 corners plus 8 samples at each, and 3 runs at 1 uA of load
model             12   137 s to 150 s 28.6         4 samples at each of 3 corners; 3 model decks and the
                                                   calibration deck a run
calibration_cells 3    261 s to 293 s 14.0         3 corners, nominal sample, the logic as transistors, with
                                                   fine steps in a window at every clock edge up to DONE
trim_drift        24   22 s to 31 s   10.5         8 samples at each of 3 corners
load_step         3    138 s to 155 s 7.3          3 corners
brownout          27   8 s to 10 s    4.2          8 samples at each of 3 corners and the nominal sample at each;
                                                   the flag's static deck and the supply deck a run
offset            8    17 s to 21 s   2.5          8 samples at tt_1v80_27C
loop              6    13 s to 16 s   1.4          3 corners, 1 uA and 50 uA; 3 trim codes a run
flow              1    65 s           1.1          once, the stock flow from synthesis to routing and timing
comparator        1    47 s           0.8          ss_1v50_0C
psrr              1    6 s            0.1          tt_1v80_27C
logic             1    1 s            0.0          once, the Icarus bench and reset test
Total             117                 126.2
================= ==== ============== ============ ===============================================================

The same table in the clean-clone run before it, with the brown-out bench at 1 us optran steps and a wider 1 mV
window, added up to 153.6 core-minutes: calibration 75.2, trim_drift 10.6 and brownout 8.2. Other simulations
were running on the machine during that run, and the calibration runs took 85 s to 188 s, so most of the
difference is load. The flag does cost the trim_drift bench time: alone on the machine, one of its runs at
tt_1v80_27C took 29 s with the flag and 16 s with the flag's subcircuit left empty, since each of its sixteen
transient operating points starts the flag from a zero state. Before its divider was joined into ten segments
(45 before), the flag doubled a calibration run (243 s against 118 s, side by side).

The planted faults are cc_wrong_node (the loop bench at every corner, 88 s), divider_short (function_typical,
one calibration run, 88 s), divider_short_model (`make model-check`, under a second), search_sign (the logic
bench after `make rtl synth`, 7 s) and brownout_inputs (brown_out_swept, the brown-out bench at the three
corners on the nominal sample, 26 s). Aimed at brown_out_warning, which holds on eight samples at each corner,
brownout_inputs reran 24 runs one after another and took 457 s, so it is aimed at the row of the nominal sample.

signoff/ldo_erramp.toml
-----------------------

========================= ==== ============== ===============================================================
Item                      Runs Time a run     What it is
========================= ==== ============== ===============================================================
DRC, LVS, extraction      1    15 s           the kit's KLayout deck, Magic's full rules, Magic and netgen
trim_sweep                3    90 s to 105 s  one 5.12 ms transient, 64 codes, at each corner
fault dac_wrong_half      1    198 s          the layout patched and redrawn, trim_sweep at every corner
========================= ==== ============== ===============================================================

Outside CI
----------

`make crossings` runs nine crossings with two simulations at a time. Its last run took 27 minutes while other
simulations shared the machine (its own record is in Crossings). `make plots` reruns four benches one at a time in about 10 minutes. `make model-record` took 6
minutes on 2026-12-24 while other simulations shared the machine. `make brownout-spread` took 4 minutes for its
90 runs of the flag's static deck, two at a time. `make recalibration` took 5.5 minutes for its six 1.45 ms runs, two at a time, while other
simulations shared the machine. `make model-seeds` takes a few seconds. The operating-point transient (optran)
takes about 3 s at a 1 us step, against about 12 s at 100 ns, and gives the same operating point, so every bench
uses the 1 us step.
