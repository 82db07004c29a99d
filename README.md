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

Every figure is from pre-layout schematics with 0.15 fF of estimated wire load on every local net, made by `signoff run signoff/temspine.toml` through `bash .ci/run` in a fresh clone with an empty HOME. The figures are from the run of commit f02acf2 (the storage cell with flat ends, centred bands, Cs of 4.7 pF and the pump's dump node), which ended SIGNOFF OPEN after 76 minutes on 8 cores, with both planted faults caught. The run of a7fadce before it gave the same osc, cell and loop figures, and its model bench stopped at ss in its jitter runs. The divider margin is a lower bound, because every code divided correctly at both tested frequencies, up to twice the ring's top frequency.

Since that run the loop bench paces its settling run's steps around the feedback edges (10 ps points from 120 ps before to 60 ps after each edge, a 100 ps limit between them) and measures the pumps once. On the same schematics it gave 2.845, 3.518 and 1.529 ps of lock error, 0.477, 0.250 and 0.015 ps of spread and 13.61, 9.12 and 12.74% of agreement at tt, ss and ff (transistors with behavioural ring and dividers, loop bench runs outside signoff on b24a3fb), within 0.04 ps of the figures below, with 42,000 to 47,000 time points a settling run against about 72,000. A later integration with the knee, the acquisition gear, keepers from flat flags and 24-fold transconductors (commit 53e4b25) met jitter (3.60 ps at ss, model estimate) and cold lock at tt and ff (model) in its sign-off run, but its settling run at ff had not settled after 70 cycles, so it is not merged; doc/failures.rst (Loop model) records it.

The loop locks at every corner. The settling run keeps the PFD, both pumps, the eight cells, the mirror and the bias on transistors with the logic co-simulated, and replaces the ring and dividers by a model fitted to oscillator runs made by the same bench at the same corner, with the ring loaded by its real phase buffers, as the specification allows where the whole loop on transistors would take over 30 minutes. It starts from the locked state at the corner (L's level on the pair's line that puts the fitted ring within 0.25 MHz of 4.0 GHz, U below it by the pair's difference after a move, every held cell at its resting level, the trim from pump currents measured at the corner) and the feedback 50 ps early, and runs 70 reference cycles. The lock error is the largest phase error over the last ten cycles, and the settle spread, the largest minus the smallest over the same cycles, shows that it has settled. The same bench runs the loop model from its own fits on the same step and prints the largest difference of the two as a share of the step.

![Bands at tt](doc/plots/tuning_bands_tt.png) ![Settling at tt](doc/plots/lock_transient_tt.png)

tools/plots.py draws both plots from the sign-off of 4c6ea75 (the cell before its flat ends), so they show the earlier bands (2.2 to 7.4 GHz at tt) and settling run. They are to be drawn again from the next sign-off.

| Row | Limit | tt | ss | ff | Form | Bench |
|---|---|---|---|---|---|---|
| range_low, lowest band bottom | at most 3.0 GHz | 2.64 | 2.84 | 2.69 | transistors | osc |
| range_high, highest band top | at least 4.5 GHz | 4.93 | 4.70 | 5.30 | transistors | osc |
| band_overlap, least adjacent overlap | at least 25% | 30.4 | 29.9 | 30.3 | transistors | osc |
| divider_margin, above the ring's top | at least 10% | ≥ 100 | ≥ 100 | ≥ 100 | transistors | osc |
| lock_typical, phase error after settling | at most 5 ps | 2.88 | | | transistors with behavioural ring and dividers | loop, settling run |
| lock_every_corner | at most 5 ps | 2.88 | 3.48 | 1.50 | transistors with behavioural ring and dividers | loop, settling run |
| settle_spread, over the last ten cycles (project's own) | at most 1 ps | 0.46 | 0.24 | 0.03 | transistors with behavioural ring and dividers | loop, settling run |
| model_agreement, model against the settling run | at most 20% | 13.4 | 8.8 | 12.5 | model and transistors | loop |
| cold_lock, reset to within 5 ps, worst of N = 12, 16, 18 | at most 2000 ns | 4328 (missed) | 6824 (missed) | ≥ 10320 (missed) | model | model |
| relock after a 5 µs loss in hold | at most 400 ns | 264 | 288 | 268 | model | model |
| bandwidth, worst of N and cell states | 8 to 16 MHz | 10.37 to 11.78 | 10.36 to 11.41 | 9.47 to 14.83 | model | model |
| peaking, worst of N and cell states | at most 2 dB | 1.11 | 0.83 | 1.53 | model | model |
| move_hit, largest phase error after a move over a 1 ms lock | at most 25 ps | 11.1 | 52.0 (missed) | 0.05 | model | model |
| jitter, 100 kHz to 125 MHz, estimate | at most 4 ps | | 14.8 (missed) | | model from .noise and the ring's ISF | model |
| cell_charge, tuning cell's net charge a cycle at zero phase error (project's own) | at most 20 aC | 13.9 | 19.1 | 8.3 | transistors | cell |
| cell_release, first pulse after a hold is dropped (project's own) | at least 99% | 100.3 | 99.96 | 100.8 | transistors | cell |
| cell_park, frequency moved by a parked cell over its last 125 mV (project's own) | at most 0.2 MHz | 0.0070 | 0.082 | 0.0028 | transistors | cell |
| cell_pump, settled pump current (project's own) | at least 11 µA | 12.8 | 11.1 | 14.8 | transistors | cell |
| logic_bench, failed cases around the loop model | none | 0 | | | RTL | logic (Verilator) |
| logic_cases, cases run | at least 7 | 18 | | | RTL | logic (Verilator) |
| reset_known, unknown output bits after reset | none | 0 | | | RTL | reset (Icarus) |

The planted logic fault (tests/faults/miss_out_of_lock.patch, a miss that enters hold out of lock) is caught by the logic bench, and the planted circuit fault (tests/faults/prop_top_leg_on.patch, the proportional pump's top trim leg always on) by the model bench's bandwidth row.

Rows not listed here are open and stand in [signoff/pending](signoff/pending) with their reasons, and so do the missed rows above. The second run of the specification's pair, ten reference cycles of the whole design on transistors started in lock (bench/locked.py), needs a 1.5 ps step and about 90 minutes a corner, so it runs outside CI as `make locked`, and it has no figures yet. The block figures are in [doc/datasheet.rst](doc/datasheet.rst), each with its testbench, and the crossings (`make crossings`, slow and cold, fast and hot at 0.665 V, each with the passives at the other end) are recorded there too.

## Cost of the sign-off

CPU minutes of each bench at each corner from the run of f02acf2, as the benches print them (ngspice's CPU time for osc and cell, ngspice plus the model's Python for model); the loop bench's figure is ngspice's analysis time alone, a lower bound.

| Bench | tt | ss | ff | Total |
|---|---|---|---|---|
| osc | 7.0 | 6.5 | 6.8 | 20.3 |
| cell | 5.2 | 4.5 | 6.5 | 16.2 |
| loop | 35.8 | 33.3 | 41.4 | 110.5 |
| model (at ss with the jitter runs) | 7.2 | 11.6 | 16.4 | 35.2 |
| logic and reset, once | | | | under 1 |
| planted faults (the model bench again at every corner, the logic bench) | | | | about 36 |
| all, CPU minutes | | | | about 219 |

The whole `bash .ci/run` of f02acf2 took 237 CPU minutes (user time, with the build and the unit tests), about 18% over the budget of about 200; the loop bench's settling runs are half of it, with about 72,000 time points and 7,600 to 9,800 rejected steps a corner. On a machine with two cores, where signoff runs two benches at a time, that puts CI at about 120 minutes, its limit; it has not been run on one, and the settling run's cost is the first to cut.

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
