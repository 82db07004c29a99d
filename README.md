# Tempspine

Tempspine is the eight-phase 4.0 GHz receive clock of a quad-lane serial receiver, on ASAP7 at 0.7 V ±5% and 0 to 100 °C. It is a dual-path ring PLL from a 250 MHz reference, whose integral path keeps its state in eight capacitor cells (semi-digital storage): the two cells of the active pair tune in analog, the others rest at a rail, and a pointer in the logic moves the pair when a cell's window comparator trips. The proportional path is a separate pump into a resistor and a small ripple capacitor. A clock spine carries the phases to four lanes.

```
 ref ─► tsp_pfd ─up/dn──────► tsp_cpprop ─► R ∥ Cr to vcm ─────────── vprop ───────┐
          ▲      └─upi/dni──► tsp_cell ×8 ─iout─► tsp_mirror ─vbp/vbn─► tsp_ring ─┴─ ph0..ph7 ─► tsp_phbuf ×8 ─► tsp_tap ×32 ─► lanes
          │                    ▲  │ cmp_hi/lo                                        │
          │          cell_hi/lo│  ▼                                                 ▼ ph0
          │                   tsp_ctrl (SystemVerilog, co-simulated)        tsp_phbuf (divider's)
          └──── fb ◄── tsp_divm (÷6..9) ◄── tsp_div2 (÷2) ◄───────────────────────┘
 tsp_bias: beta multiplier, nbias, pbias, nint (scaled with N), vcm, vu, vd
```

## Results

Every figure is from pre-layout schematics with 0.15 fF of estimated wire load on every local net, made by `signoff run signoff/temspine.toml` through `bash .ci/run` in a fresh clone with an empty HOME, on a machine whose own python3 has no scipy. The figures are from the run of commit d9e6947 (the proportional pump's exponent trim, the model's proportional tables at each N, and the cell sweep on the sparse solver), which ended SIGNOFF OPEN (19 of 30 spec items met, every other one on the pending list) after 69 minutes on 8 cores, with both planted faults caught. The divider margin is a lower bound, because every code divided correctly at both tested frequencies, up to twice the ring's top frequency.

The proportional pump's trim is a 2-bit exponent on its source diode times a 3-bit mantissa (21 to 137 µA at tt), so calibration lands every N at every corner inside codes 4 to 26 (tt 9, 16 and 18, ss 16, 22 and 26, ff 4, 11 and 14 at N = 12, 16 and 18), and a calibration that ends in cal_fail is a failed figure of its own (cal_failures). The model takes the proportional path from F(vprop) measured at each N's lock point over vcm ± 0.16 V, never as one slope.

The loop locks at every corner. The settling run keeps the PFD, both pumps, the eight cells, the mirror and the bias on transistors with the logic co-simulated, and replaces the ring and dividers by a model fitted to oscillator runs made by the same bench at the same corner, with the ring loaded by its real phase buffers, as the specification allows where the whole loop on transistors would take over 30 minutes. It starts from the locked state at the corner (L's level on the pair's line that puts the fitted ring within 0.25 MHz of 4.0 GHz, U below it by the pair's difference after a move, every held cell at its resting level, the trim from pump currents measured at the corner) and the feedback 50 ps early, and runs 70 reference cycles. The lock error is the largest phase error over the last ten cycles, and the settle spread, the largest minus the smallest over the same cycles, shows that it has settled. The same bench runs the loop model from its own fits on the same step and prints the largest difference of the two as a share of the step.

![Bands at tt](doc/plots/tuning_bands_tt.png) ![Settling at tt](doc/plots/lock_transient_tt.png)

tools/plots.py draws both plots from the sign-off of 4c6ea75 (the cell before its flat ends), so they show the earlier bands (2.2 to 7.4 GHz at tt) and settling run. They are to be drawn again from the next sign-off.

| Row | Limit | tt | ss | ff | Form | Bench |
|---|---|---|---|---|---|---|
| range_low, lowest band bottom | at most 3.0 GHz | 2.64 | 2.84 | 2.69 | transistors | osc |
| range_high, highest band top | at least 4.5 GHz | 4.93 | 4.70 | 5.30 | transistors | osc |
| band_overlap, least adjacent overlap | at least 25% | 30.4 | 29.9 | 30.3 | transistors | osc |
| divider_margin, above the ring's top | at least 10% | ≥ 100 | ≥ 100 | ≥ 100 | transistors | osc |
| lock_typical, phase error after settling | at most 5 ps | 2.63 | | | transistors with behavioural ring and dividers | loop, settling run |
| lock_every_corner | at most 5 ps | 2.63 | 3.31 | 1.46 | transistors with behavioural ring and dividers | loop, settling run |
| settle_spread, over the last ten cycles (project's own) | at most 1 ps | 0.44 | 0.23 | 0.01 | transistors with behavioural ring and dividers | loop, settling run |
| model_agreement, model against the settling run | at most 20% | 13.7 | 9.9 | 10.8 | model and transistors | loop |
| cold_lock, reset to within 5 ps, worst of N = 12, 16, 18 | at most 2000 ns | 3052 (missed) | 4908 (missed) | ≥ 10320 (missed) | model | model |
| relock after a 5 µs loss in hold | at most 400 ns | 264 | 300 | 260 | model | model |
| bandwidth, worst of N and cell states | 8 to 16 MHz | 10.56 to 11.78 | 11.15 to 12.94 | 9.77 to 11.83 | model | model |
| peaking, worst of N and cell states | at most 2 dB | 1.11 | 0.77 | 1.55 | model | model |
| move_hit, largest phase error after a move over a 1 ms lock | at most 25 ps | 7.50 | 48.8 (missed) | 0.05 | model | model |
| jitter, 100 kHz to 125 MHz, estimate | at most 4 ps | | 14.4 (missed) | | model from .noise and the ring's ISF | model |
| cell_charge, tuning cell's net charge a cycle at zero phase error (project's own) | at most 20 aC | 14.2 | 19.3 | 8.2 | transistors | cell |
| cell_release, first pulse after a hold is dropped (project's own) | at least 99% | 100.3 | 99.96 | 100.8 | transistors | cell |
| cell_park, frequency moved by a parked cell over its last 125 mV (project's own) | at most 0.2 MHz | 0.0070 | 0.082 | 0.0028 | transistors | cell |
| cell_pump, settled pump current (project's own) | at least 11 µA | 12.8 | 11.1 | 14.8 | transistors | cell |
| cal_failures, calibrations that end in cal_fail over N and cell states (project's own) | none | 0 | 0 | 0 | model | model |
| logic_bench, failed cases around the loop model | none | 0 | | | RTL | logic (Verilator) |
| logic_cases, cases run | at least 7 | 18 | | | RTL | logic (Verilator) |
| reset_known, unknown output bits after reset | none | 0 | | | RTL | reset (Icarus) |

The planted logic fault (tests/faults/miss_out_of_lock.patch, a miss that enters hold out of lock) is caught by the logic bench, and the planted circuit fault (tests/faults/prop_top_leg_on.patch, the proportional pump's trim bit 4 stuck on, so that codes 0 to 15 repeat codes 16 to 31) by the model bench's bandwidth row.

Rows not listed here are open and stand in [signoff/pending](signoff/pending) with their reasons, and so do the missed rows above. The second run of the specification's pair, ten reference cycles of the whole design on transistors started in lock (bench/locked.py), is now one self-aligned run of 49.75 ns. Outside CI on d38964f it gave a count error of 0, a correction of the right sign and a spur of −85.0 and −86.5 dBc at tt and ss, and 1.45 mW for the loop and its phase buffers at tt, in about 50 and 45 CPU minutes. That cost would take CI past 90 minutes, and its 1.5 ps step is 0.3 to 0.55 ps off finer runs against the 0.1 ps check, so it runs as `make locked` and its rows stay pending (doc/datasheet.rst, Locked bench). The block figures are in [doc/datasheet.rst](doc/datasheet.rst), each with its testbench, and the crossings (`make crossings`, slow and cold, fast and hot at 0.665 V, each with the passives at the other end) are recorded there too.

## Cost of the sign-off

CPU minutes of each bench at each corner from the run of d9e6947, as the benches print them (ngspice's CPU time for osc, cell and loop, ngspice plus the model's Python for model, and at ss the jitter runs' elapsed time on top).

| Bench | tt | ss | ff | Total |
|---|---|---|---|---|
| osc | 8.1 | 7.3 | 7.8 | 23.2 |
| cell | 8.2 | 6.9 | 9.4 | 24.5 |
| loop | 41.9 | 41.2 | 45.4 | 128.5 |
| model (at ss with the jitter runs) | 10.2 | 14.9 | 11.2 | 36.3 |
| logic and reset, once | | | | under 1 |
| planted faults (the model bench again at every corner, the logic bench) | | | | about 32 |
| all, CPU minutes | | | | about 245 |

The whole `bash .ci/run` took 69 minutes of wall time on 8 cores and 253 CPU minutes of user time, with the build and the unit tests. The spec benches took 53 minutes (the loop bench at ff the longest) and the planted faults 15 minutes after them. The total is about 22% over the budget of about 200 CPU minutes, and the loop bench's settling runs are half of it; on a machine with two cores, where signoff runs two benches at a time, CI would take about 125 minutes, over its limit of 120. It has not been run on one. The model bench's cell sweep now runs on the sparse solver alone, which cut the model bench at ff from about 21 to 11 CPU minutes (the same cell figures as KLU at tt and ss, at 66 s against 11 s there).

## Use

On a fresh machine with the tools below:

```
make lock     # the loop bench at the typical corner, prints its figures
make test     # the unit tests, the logic bench and the whole signoff run
```

`build/venv/bin/python3 -m model PARAMS.json` runs the z-domain loop model on a parameter file and prints its figures (doc/model.rst); the model bench (bench/model.py) writes that file from block runs at the corner and runs the model, and at ss adds the random jitter estimate of bench/jitter.py. `make crossings` runs every block's shortest testbench, the cell bench and the oscillator bench at the two crossings, outside CI (about 34 CPU minutes).

`make lock` takes about 40 minutes and ends with the settling run's figures, and `make test` about an hour on 8 cores. `make` alone makes the Python environment in build/venv, builds the netlists with wire loads into build/netlist and the co-simulated logic into build/cosim.

## Tools

tools/plots.py also needs matplotlib, which CI does not install because it draws no plots. The project needs ngspice 45 with OSDI and Verilator (d_cosim through vlnggen), xschem, Icarus Verilog, Python 3 with its venv module, the ASAP7 kit in `$PDK_ROOT`, and `signoff`, the sign-off command. Every Python call runs in one environment, build/venv, which make builds first with the packages of requirements.txt (pytest, numpy and scipy for the loop model) and puts first on PATH for every target. signoff starts each bench as `python3`, so it is run through make (`make signoff`), or with build/venv/bin first on PATH, because a machine's own python3 may lack scipy. `signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, and `SIGNOFF FAIL` fails CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the project's ASAP7 device symbols |
| spice/ | levels above the leaves (tsp_loop) and the co-simulation subcircuit |
| rtl/, tb/ | the controller and its self-checking bench |
| bench/ | the command benches (osc, cell, loop, model with jitter, logic, locked) and block testbenches in bench/blocks |
| model/ | the z-domain loop model (Python) |
| tools/ | the netlister that adds wire loads, the kit-cell extraction, the crossing runner and the plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, datasheet, design review and failure notes |
| tests/ | unit tests of the netlister, the measurements and the bench code, with their inputs in tests/cases |
