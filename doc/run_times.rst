Run times
=========

The times below were measured in one `.ci/run` on a fresh clone of main with an empty HOME, on 8 cores, on
2026-12-23, at the commit "Rerun the crossings after the three settle cycles: every row met", whose circuits and
benches are the ones this table describes. The time of a run is taken from its run folder, from the deck that
signoff wrote to the log's last change, so it includes ngspice's start and the kit's load. Every run uses one
ngspice thread.

CI as a whole took 548 s. `signoff run signoff/ldo.toml` spent 360 s in its spec check, and
`signoff run signoff/ldo_erramp.toml` took about 3 minutes, of which DRC, LVS and extraction took 7 s, the trim
sweep 85 s and the planted layout fault 88 s. Building and `make test` take under a minute.

signoff/ldo.toml
----------------

Every system bench simulates the extracted ldo_erramp and the other blocks as schematic.

=========== ==== ============== ============ =====================================================================
Bench       Runs Time a run     Core-minutes What sets the count
=========== ==== ============== ============ =====================================================================
calibration 30   55 s to 71 s   31.3         3 corners plus 8 samples at each, and 3 runs at 1 uA of load
trim_drift  24   10 s to 13 s   4.4          8 samples at each of 3 corners
load_step   3    96 s to 98 s   4.8          3 corners
offset      8    10 s to 11 s   1.4          8 samples at tt_1v80_27C
loop        6    10 s to 12 s   1.1          3 corners, 1 uA and 50 uA; 3 trim codes and 3 operating points a run
comparator  1    40 s           0.7          ss_1v50_0C
psrr        1    4 s            0.1          tt_1v80_27C
=========== ==== ============== ============ =====================================================================

The logic and flow benches came after this run, and no CI run has timed them yet. In single `signoff sim` runs
the logic bench took 7 s, and the flow bench 66 s to 80 s with two OpenROAD threads, of which the flow itself
took 63 s to 77 s. The planted search_sign fault has not been timed.

The model bench and the divider faults came after that run, so they are not in its total. Timed with `signoff sim`
on a shared machine, one model run takes 108 s to 140 s: its codes deck 21 s to 29 s, its regulation deck 11 s to
16 s, its noise deck 4 s to 7 s and the calibration deck 67 s to 94 s. The row model_agreement runs it 12 times
(4 samples at each of 3 corners), about 26 core-minutes. The fault divider_short reruns function_typical on the
patched copy (one calibration run at tt_1v80_27C) and divider_short_model runs `make model-check`, which takes
under a second.

signoff/ldo_erramp.toml
-----------------------

========================= ==== ========== ===============================================================
Item                      Runs Time a run What it is
========================= ==== ========== ===============================================================
DRC, LVS, extraction      1    7 s        the kit's KLayout deck, Magic's full rules, Magic and netgen
trim_sweep                3    80 s to 83 s one 5.12 ms transient, 64 codes, at each corner
fault dac_wrong_half      1    88 s       the layout patched and redrawn, trim_sweep at every corner
========================= ==== ========== ===============================================================

Outside CI
----------

`make crossings` runs nine crossings with two simulations at a time and takes about 14 minutes (its own record
is in Crossings). The operating-point transient (optran) takes about 3 s at a 1 us step, against about 12 s at
100 ns, and gives the same operating point, so every bench uses the 1 us step.
