# Retention LDO

A nanowatt low-dropout regulator for the always-on retention domain of a low-power processor, in SKY130. It holds
1.2 V from a 1.5 V to 1.95 V harvested buffer at under a microamp of quiescent current, into 100 pF of on-chip
decoupling and 1 uA to 50 uA of load, from 0 C to 70 C. A native NMOS source follower (nfet_03v3_nvt) passes the
load current, and a class-AB symmetrical OTA, biased from a res_xhigh_po resistor, drives its gate. At start-up a
successive-approximation search in synthesisable SystemVerilog trims the OTA offset through a 6-bit binary current
DAC inside the OTA, with the OTA itself used as the comparator. The design starts from the native-follower LDO with
a resistor-biased symmetrical OTA in "Microwatt power management: challenges of on-chip energy harvesting"
(Schmickl, Faseth and Pretl), section 3.2.

```
 VIN ──┬──────────────┬─────────────────────────────┐
       │          ldo_bias (res_xhigh_po)            │ drain
       │              │ NBIAS, PBIAS                 │
 VREF ─┼──► INP ┌─────┴──────┐ OUT   ┌───────────┐ GATE ┌──────────┐
       │        │ ldo_erramp ├──────►│ ldo_calsw ├─────►│ ldo_pass ├──┬──► VOUT
       └─► INN ◄┤ OTA + DAC  │       │ switches, │      │ nvt + Cc │  │  100 pF + 1..50 uA
   (REF or FB)  └─────▲──────┘       │ pull-down │      └──────────┘  │
                      │ TRIM[5:0]    └─────┬─────┘ SENSE  ┌────────────┴┐
                      │                    ▼              │ ldo_divider │──► FB
               ┌──────┴──────┐ CMP   ┌───────────┐        └─────────────┘
   CLK, RST_N ►│ ldo_cal.sv  │◄──────┤ ldo_sense │
               │ SAR, gating ├─CAL──►└───────────┘
               └─────────────┘
```

## Results

All figures below come from one whole `signoff run signoff/ldo.toml`, as `.ci/run` makes it, on the schematic netlists (no layout is
drawn or extracted yet), with the calibration logic co-simulated in Icarus. Each cell is the worst of the runs at
that corner; "8 samples" cells are the worst of eight mismatch samples. The verdict of that run was SIGNOFF OPEN, which is not a sign-off:
the rows listed in `signoff/pending` (the model, the logic bench and the flow) are not built yet.

| Figure | Limit | tt 1.8 V 27 C | ss 1.5 V 0 C | ff 1.95 V 70 C |
|---|---|---|---|---|
| Output error after calibration, mV | at most 15 | 1.20 | 0.77 | 1.63 |
| Output error, 8 samples, mV | at most 15 | 2.57 | 1.88 | 2.24 |
| Residual input offset, 8 samples, mV | at most 2 | 0.47 | 0.35 | 0.60 |
| Quiescent current, uA | at most 1 (tt) | 0.437 | 0.270 | 0.643 |
| Start-up to within 15 mV, us | at most 500 | 342 | 388 | 323 |
| Load-step excursion, 1 to 50 to 1 uA, mV | at most 250 | 126 | 113 | 146 |
| Load-step settling, us | at most 50 | 25.9 | 46.5 | 34.0 |
| Phase margin, 1 uA and 50 uA, codes 0, 32, 63, degrees | at least 45 | 70.6 | 76.6 | 64.5 |
| PSRR at 10 kHz, 50 uA, dB (stretch) | at least 30 | 28.9, unmet | not run | not run |
| Untrimmed offset, 8 samples, mV (no limit) | none | -2.43 to 2.29 | not run | not run |

The output error is the largest deviation from 1.2 V at 50 uA, then at 1 uA, then at 1 uA after VIN moves to
the far end of its range. The quiescent current is the supply current less the load, averaged over 100 us of
the transient at 1 uA with the logic's clock gated; it leaves out the logic's own leakage, which the
co-simulation does not draw.

## Use

You need ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, GNU make, Python 3 with the
packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Build the logic and run the main bench, the whole regulator with its calibration, at the typical corner:

    make && signoff sim signoff/ldo.toml calibration --corner tt_1v80_27C

Run the tests:

    make test

Run each block's shortest bench at the crossings of the ranges, and with every res_xhigh_po 10% long and short,
outside CI:

    make crossings

It takes about 14 minutes with two simulations at a time. The last results are in the Crossings document.

`.ci/run` installs the Python packages, builds everything, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending` and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and ldo_top, which joins them |
| rtl/ | the calibration logic and its co-simulation wrapper |
| bench/ | ngspice testbenches |
| layout/ | the klayout.db script that draws ldo_erramp, and the script that renders its picture |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| doc/ | design review table, design notes and the crossings |
| tests/ | the project's own tests, with cases/ and fixtures/ |
