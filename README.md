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

Every figure is from pre-layout schematics with 0.15 fF of estimated wire load on every local net, made by one `signoff run signoff/temspine.toml` through `bash .ci/run` in a fresh clone of commit 4c6ea75 with an empty HOME (32 minutes on 8 cores), which ended SIGNOFF OPEN. The divider margin is a lower bound, because every code divided correctly at both tested frequencies, up to twice the ring's top frequency.

The loop locks at every corner. The settling run keeps the PFD, both pumps, the eight cells, the mirror and the bias on transistors with the logic co-simulated, and replaces the ring and dividers by a model fitted to oscillator runs made by the same bench at the same corner, with the ring loaded by its real phase buffers, as the specification allows where the whole loop on transistors would take over 30 minutes (it costs 73 s of CPU per simulated nanosecond at tt). It starts from the locked state at the corner (the tuning cell's level that puts the fitted ring within 2 MHz of 4.0 GHz, every held cell at its resting level, the trim from pump currents measured at the corner) and the feedback 50 ps early, and runs 70 reference cycles. The controller holds the PFD until the deck's start write puts it into lock at the sixth reference edge, and the frequency left at the start (a few MHz) moves the step to 36 ps at tt and ff and 64 ps at ss by the time the loop closes. The lock error is the largest phase error over the last ten cycles, and the settle spread, the largest minus the smallest over the same cycles, shows that it has settled.

![Bands at tt](doc/plots/tuning_bands_tt.png) ![Settling at tt](doc/plots/lock_transient_tt.png)

tools/plots.py draws both plots from the sign-off above: the bands from the oscillator bench's log at tt, and the settling plot from the loop bench's settling run at tt.

| Row | Limit | tt | ss | ff | Form | Bench |
|---|---|---|---|---|---|---|
| range_low, lowest band bottom | at most 3.0 GHz | 2.21 | 2.36 | 2.23 | transistors | osc |
| range_high, highest band top | at least 4.5 GHz | 7.40 | 6.20 | 8.53 | transistors | osc |
| band_overlap, least adjacent overlap | at least 25% | 38.6 | 38.9 | 38.8 | transistors | osc |
| divider_margin, above the ring's top | at least 10% | ≥ 100 | ≥ 100 | ≥ 100 | transistors | osc |
| lock_typical, phase error after settling | at most 5 ps | 2.16 | | | transistors with behavioural ring and dividers | loop, settling run |
| lock_every_corner | at most 5 ps | 2.16 | 0.38 | 2.48 | transistors with behavioural ring and dividers | loop, settling run |
| settle_spread, over the last ten cycles (project's own) | at most 1 ps | 0.06 | 0.14 | 0.05 | transistors with behavioural ring and dividers | loop, settling run |
| cell_charge, tuning cell's net charge a cycle at zero phase error (project's own) | at most 20 aC | 9.1 | 16.7 | 6.9 | transistors | cell |
| cell_release, first pulse after a hold is dropped (project's own) | at least 99% | 103.9 | 101.7 | 102.6 | transistors | cell |
| cell_park, frequency moved by a parked cell over its last 125 mV (project's own) | at most 0.2 MHz | 254 (missed) | 221 (missed) | 265 (missed) | transistors | cell |
| cell_pump, settled pump current (project's own) | at least 11 µA | 10.6 (missed) | 9.5 (missed) | 12.1 | transistors | cell |
| logic_bench, failed cases around the loop model | none | 0 | | | RTL | logic (Verilator) |
| logic_cases, cases run | at least 7 | 18 | | | RTL | logic (Verilator) |
| reset_known, unknown output bits after reset | none | 0 | | | RTL | reset (Icarus) |

The planted logic fault (tests/faults/miss_out_of_lock.patch, a miss that enters hold out of lock) was caught by the logic bench, with 3 failed cases.

Rows not listed here are open and stand in [signoff/pending](signoff/pending) with their reasons, and so do the two missed rows above. The second run of the specification's pair, ten reference cycles of the whole design on transistors started in lock (bench/locked.py), needs a 1.5 ps step and about 90 minutes a corner, so it runs outside CI as `make locked`, and it has no figures yet. The block figures are in [doc/datasheet.rst](doc/datasheet.rst), each with its testbench.

## Cost of the sign-off

Each bench at each corner, from the sign-off above (wall time of one core each, with nine benches sharing eight cores, so an upper bound on CPU time):

| Bench | tt | ss | ff | Total |
|---|---|---|---|---|
| osc | 4.8 | 4.8 | 4.7 | 14.4 |
| cell | 4.5 | 4.3 | 4.5 | 13.3 |
| loop | 31.0 | 28.7 | 28.9 | 88.6 |
| logic and reset, once | 0.6 | | | 0.6 |
| planted fault, once | 0.8 | | | 0.8 |
| all, CPU minutes | | | | 117.7 |

On a machine with two cores, where signoff runs two benches at a time, these figures put the sign-off at about an hour; it has not been run on one.

## Use

On a fresh machine with the tools below:

```
make lock     # the loop bench at the typical corner, prints its figures
make test     # the unit tests, the logic bench and the whole signoff run
```

`python3 -m model PARAMS.json` runs the z-domain loop model on a parameter file and prints its figures (doc/model.rst). It is not yet a sign-off bench, because the block benches that will write its parameters at each corner are still to come.

`make lock` takes about 30 minutes and ends with the settling run's figures, and `make test` about 35 minutes on 8 cores. `make` alone builds the netlists with wire loads into build/netlist and the co-simulated logic into build/cosim.

## Tools

tools/plots.py also needs matplotlib, which CI does not install because it draws no plots. The project needs ngspice 45 with OSDI and Verilator (d_cosim through vlnggen), xschem, Icarus Verilog, Python 3 with pytest, numpy and scipy (the loop model), the ASAP7 kit in `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, and `SIGNOFF FAIL` fails CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the project's ASAP7 device symbols |
| spice/ | levels above the leaves (tsp_loop) and the co-simulation subcircuit |
| rtl/, tb/ | the controller and its self-checking bench |
| bench/ | the command benches (osc, cell, loop, logic, locked) and block testbenches in bench/blocks |
| model/ | the z-domain loop model (Python) |
| tools/ | the netlister that adds wire loads, and the kit-cell extraction |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, datasheet, design review and failure notes |
| tests/ | unit tests of the netlister, the measurements and the bench code, with their inputs in tests/cases |
