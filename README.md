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
 tsp_mirror: summing diode, and the base current from a Vgs/R reference of its own, started from nbias
```

## Results

Every figure is from pre-layout schematics with 0.15 fF of estimated wire load on every local net, made by `signoff run signoff/temspine.toml` through `bash .ci/run` in a fresh clone with an empty HOME, on a machine whose own python3 has no scipy. The figures are from the run of commit 391faf0 (the bands that cover 3.0 to 4.5 GHz at both temperature and supply ends, with the range rows at twelve conditions), which ended SIGNOFF OPEN (23 of 33 spec items met, every other one on the pending list) after 98 minutes on 8 cores, with all three planted faults caught. The divider margin is a lower bound, because every code divided correctly at both tested frequencies, up to twice the ring's top frequency.

The proportional pump's trim is a 2-bit exponent on its source diode times a 3-bit mantissa (21 to 137 µA at tt), so calibration lands every N at every corner inside codes 5 to 28 (tt 10, 16 and 19, ss 16, 24 and 28, ff 5, 12 and 16 at N = 12, 16 and 18), and a calibration that ends in cal_fail is a failed figure of its own (cal_failures). The model takes the proportional path from F(vprop) measured at each N's lock point over vcm ± 0.16 V, never as one slope.

The loop locks at every corner. The settling run keeps the PFD, both pumps, the eight cells, the mirror and the bias on transistors with the logic co-simulated, and replaces the ring and dividers by a model fitted to oscillator runs made by the same bench at the same corner, with the ring loaded by its real phase buffers, as the specification allows where the whole loop on transistors would take over 30 minutes. It starts from the locked state at the corner (L's level on the pair's line that puts the fitted ring within 0.25 MHz of 4.0 GHz, U below it by the pair's difference after a move, every held cell at its resting level, the trim from pump currents measured at the corner) and the feedback 50 ps early, and runs 70 reference cycles. The lock error is the largest phase error over the last ten cycles, and the settle spread, the largest minus the smallest over the same cycles, shows that it has settled. The same bench runs the loop model from its own fits on the same step and prints the largest difference of the two as a share of the step. A second case checks the model where the ring's curve bends: the transistor proportional pump is forced up and then down for the reference's high half, as the calibration forces it, into the ring at the lock level, at the calibrated code and at code 31 (vprop 130 to 139 mV from vcm at every corner), and the ring's added cycles a reference cycle are compared with the model's proportional segment. model_agreement is the worse of the two cases (the forced case gave 2.59, 2.87 and 2.20%). The settling run does not yet start exactly at its lock point, so its lock error reads the tail of a small frequency offset and the loop sees about half the nominal step (doc/failures.rst, Settling run start state, and review_settling_start in signoff/pending).

![Bands at tt](doc/plots/tuning_bands_tt.png) ![Settling at tt](doc/plots/lock_transient_tt.png)

tools/plots.py drew both plots from the oscillator and loop benches at tt on 7a05854, the design of the sign-off below: the bands (2.40 to 5.69 GHz at tt) and the settling run's phase error and cell voltages.

| Row | Limit | tt | ss | ff | Form | Bench |
|---|---|---|---|---|---|---|
| range_low, lowest band bottom | at most 3.0 GHz | 2.40 | 2.29 | 2.57 | transistors | osc |
| range_low_ends, the same, worst of 0 and 100 °C and 0.665 and 0.735 V with the corner's own passives (project's own) | at most 3.0 GHz | 2.67 | 2.45 | 2.86 | transistors | osc_range |
| range_high, highest band top | at least 4.5 GHz | 5.69 | 5.05 | 6.35 | transistors | osc |
| range_high_ends, the same, worst of 0 and 100 °C and 0.665 and 0.735 V with the corner's own passives (project's own) | at least 4.5 GHz | 5.29 | 4.75 | 5.77 | transistors | osc_range |
| band_overlap, least adjacent overlap | at least 25% | 34.2 | 33.0 | 34.2 | transistors | osc |
| divider_margin, above the ring's top | at least 10% | ≥ 100 | ≥ 100 | ≥ 100 | transistors | osc |
| lock_typical, phase error after settling | at most 5 ps | 1.03 | | | transistors with behavioural ring and dividers | loop, settling run |
| lock_every_corner | at most 5 ps | 1.03 | 2.96 | 0.51 | transistors with behavioural ring and dividers | loop, settling run |
| settle_spread, over the last ten cycles (project's own) | at most 1 ps | 0.04 | 0.21 | 0.12 | transistors with behavioural ring and dividers | loop, settling run |
| model_agreement, model against the settling run and the forced case, worse of the two | at most 20% | 7.95 | 18.4 | 8.37 | model and transistors | loop |
| cold_lock, reset to within 5 ps, worst of N = 12, 16, 18 | at most 2000 ns | 3636 (missed) | 4944 (missed) | 3724 (missed) | model | model |
| relock after a 5 µs loss in hold | at most 400 ns | 272 | 300 | 272 | model | model |
| bandwidth, worst of N and cell states | 8 to 16 MHz | 10.25 to 11.67 | 10.51 to 13.58 | 9.78 to 12.22 | model | model |
| peaking, worst of N and cell states | at most 2 dB | 1.04 | 0.83 | 1.54 | model | model |
| move_hit, largest phase error after a move over a 1 ms lock | at most 25 ps | 0.097 | 0.072 | 0.0002 | model | model |
| jitter, 100 kHz to 125 MHz, estimate | at most 4 ps | | 13.5 (missed) | | model from .noise and the ring's ISF | model |
| cell_charge, tuning cell's net charge a cycle at zero phase error (project's own) | at most 20 aC | 14.2 | 19.4 | 8.2 | transistors | cell |
| cell_release, first pulse after a hold is dropped (project's own) | at least 99% | 101.1 | 100.6 | 101.7 | transistors | cell |
| cell_park, frequency moved by a parked cell over its last 125 mV (project's own) | at most 0.2 MHz | 0.012 | 0.143 | 0.0045 | transistors | cell |
| cell_pump, settled pump current (project's own) | at least 11 µA | 12.8 | 11.1 | 14.8 | transistors | cell |
| cal_failures, calibrations that end in cal_fail over N and cell states (project's own) | none | 0 | 0 | 0 | model | model |
| logic_bench, failed cases around the loop model | none | 0 | | | RTL | logic (Verilator) |
| logic_cases, cases run | at least 7 | 18 | | | RTL | logic (Verilator) |
| reset_known, unknown output bits after reset | none | 0 | | | RTL | reset (Icarus) |
| phase_spacing, worst adjacent spacing from 31.25 ps at lane 3, 8 seeds of 10 mV σ | at most 3 ps | | 6.78 (missed) | | transistors | spacing |
| spacing_systematic, the same without mismatch (project's own) | at most 0.3 ps | 0.0052 | 0.0043 | 0.0179 | transistors | spacing |

The planted logic fault (tests/faults/miss_out_of_lock.patch, a miss that enters hold out of lock) is caught by the logic bench, the planted circuit fault tests/faults/prop_top_leg_on.patch (the proportional pump's trim bit 4 stuck on, so that codes 0 to 15 repeat codes 16 to 31) by the model bench's bandwidth row, and tests/faults/spine_crossed_phase.patch (the second tap of phase 3 fed from phase 2's first segment) by the spacing bench's systematic row.

Rows not listed here are open and stand in [signoff/pending](signoff/pending) with their reasons, and so do the missed rows above.

The spacing bench (bench/spacing.py) runs the ring near 4 GHz with its bias and mirror, the nine phase buffers with the divider's load and the seven dummies, and the whole spine with its lane loads. At ss it runs the design without mismatch and then 8 fixed seeds, each giving all 2,026 transistors of ring, buffers and spine a delvtrand drawn at 10 mV σ; at tt and ff it runs the design without mismatch only. The phase spacing row misses at 6.75 ps (2.48 ps σ), mostly from the ring's 32 starving sources (2.46 ps σ alone, against about 1.05 ps from everything else), although the buffers and taps now meet most of their share (0.36 and 0.29 ps σ a block, from 1.10 and 0.46, transistors in tb_tap_mismatch over 8 seeds at ss on the schematics of b2d351b). doc/failures.rst (Phase spacing) records the attempts.

The second run of the specification's pair, ten reference cycles of the whole top level on transistors started in lock (bench/locked.py, spice/tsp_top.spice with its spine and the controller held at its lock levels), is one self-aligned run of 49.75 ns on ngspice's sparse solver, under which KLU's stop at the ring's first edges does not occur. At tt on cc6ccaa (the resized buffers and taps), outside CI, it gave a count error of 0, a correction of the right sign, a spur of −90.9 dBc and 4.59 mW for the loop, buffers and spine (1.60 and 2.99 mW) from one run, in 3,089 CPU s for the locked run (33,220 points, 4.16 Newton iterations a point) and 54.7 CPU minutes for the bench, and at ss on 3762fc2 (the same design) count 0, sign 1, −80.7 dBc and 51.6 CPU minutes; ff was not run. On 98e192a, before the resizing and under KLU, it gave count 0 and sign 1 at tt and ss. At 30 to 55 CPU minutes a corner it is no CI bench yet, so it runs as `make locked` and its rows, power among them, stay pending (doc/datasheet.rst, Locked bench, and doc/failures.rst, Locked run).

`make wire2` runs the oscillator, cell, loop and model benches at each design corner with doubled wire loads (kwire = 2) outside CI, and `make margins` writes the datasheet's table of margins at kwire 1 and 2 (doc/datasheet.rst, Margins with doubled wire loads) from doc/wire1.csv and doc/wire2.csv. On the design of 4e08ef2 the ring ran 16 to 21% slower with doubled wire loads, 70% of it from the phase buffers' wire on the phase nets, so range_high missed at every corner (4.01, 3.73 and 4.43 GHz), the loop bench found no band for 4.0 GHz at ss, the model bench stopped at every corner, and cell_charge reached 20.2 and 28.7 aC at tt and ss. These stand in signoff/pending as wire2_margins, with the fixes the design would need in doc/failures.rst (Doubled wire loads). `make area` estimates each block's area from its devices at ASAP7's fin and gate pitches and from assumed passive densities (500 Ω a square, MOM capacitors at 2 fF/µm², stated in tools/area.py), about 0.0439 mm² for the design from the schematics of 7a05854, 97% of it capacitors (doc/datasheet.rst, Area). The block figures are in [doc/datasheet.rst](doc/datasheet.rst), each with its testbench, and the crossings (`make crossings`, slow and cold, fast and hot at 0.665 V, each with the passives at the other end) are recorded there too.

## Cost of the sign-off

CPU minutes of each bench at each corner from the run of 391faf0, as the benches print them (ngspice's CPU time for osc, osc_range, cell, loop and spacing, ngspice plus the model's Python for model, and the model bench at ss with its jitter estimate from its wall time). bench/README.rst gives where each bench's time goes and the check behind every setting that cut it.

| Bench | tt | ss | ff | Total |
|---|---|---|---|---|
| osc | 8.6 | 8.7 | 9.7 | 27.0 |
| osc_range (four runs a corner, at 0 and 100 °C and 0.665 and 0.735 V) | | | | 11.4 |
| cell | 6.7 | 5.5 | 6.9 | 19.1 |
| loop, with the forced case | 45.5 | 42.5 | 51.2 | 139.2 |
| model (at ss with the jitter estimate) | 10.6 | 16.7 | 29.5 | 56.8 |
| spacing (8 seeds at ss, the design without mismatch at tt and ff) | 3.8 | 11.6 | 6.3 | 21.7 |
| logic and reset, once | | | | 0.7 |
| planted faults (the model bench again at every corner, the spacing bench again at every corner, the logic bench) | | | | about 70 (37 minutes of wall time) |
| all, CPU minutes | | | | about 351 (user time of the whole run) |

The whole `bash .ci/run` took 98 minutes of wall time on 8 cores and 351 CPU minutes of user time, with the build and the unit tests: the spec benches 60 minutes, set by the loop bench at ff, and the planted faults 37 minutes, set by the model bench at ff. That is over the plan's 200 CPU minutes and over CI's aim of 90 minutes, within its 120. The model bench at ff now spends about 940 CPU s in the first attempt of its upward cell sweep, whose first operating point no longer converges within 300 Newton iterations with the new cell, before the 1000-iteration attempt succeeds (1114 s for that run against about 190 s before), and the planted fault on the proportional pump pays it again; giving the upward half the higher limit from the start is the next cut. On a machine with two cores, where signoff runs two benches at a time, the sign-off would take over two hours by its CPU time; it has not been run on one.

## Use

On a fresh machine with the tools below:

```
make lock     # the loop bench at the typical corner, prints its figures
make test     # the unit tests, the logic bench and the whole signoff run
```

`build/venv/bin/python3 -m model PARAMS.json` runs the z-domain loop model on a parameter file and prints its figures (doc/model.rst); the model bench (bench/model.py) writes that file from block runs at the corner and runs the model, and at ss adds the random jitter estimate of bench/jitter.py. `make crossings` runs every block's shortest testbench, the cell bench and the oscillator bench at the two crossings, outside CI (about 40 CPU minutes). `make -j8 range_ends` runs the oscillator bench's bands mode, every band end and the least overlap, at each corner with its own passives at 0 and 100 °C and at 0.665 and 0.735 V (twelve runs, about 57 CPU minutes), where CI's range rows take only the lowest and highest band ends. `make locked LOCKED_CORNER=tt` runs the locked bench at one corner, `make -j3 wire2` the four block-fed benches at every corner with doubled wire loads (about 100 CPU minutes), and `make margins` writes the datasheet's margins table from their results.

`make lock` takes about 45 minutes and ends with the loop bench's figures, and `make test` about 98 minutes on 8 cores (the run of 391faf0). `make` alone makes the Python environment in build/venv, builds the netlists with wire loads into build/netlist and the co-simulated logic into build/cosim.

## Tools

tools/plots.py also needs matplotlib, which CI does not install because it draws no plots. The project needs ngspice 45 with OSDI and Verilator (d_cosim through vlnggen), xschem, Icarus Verilog, Python 3 with its venv module, the ASAP7 kit in `$PDK_ROOT`, and `signoff`, the sign-off command. Every Python call runs in one environment, build/venv, which make builds first with the packages of requirements.txt (pytest, numpy and scipy for the loop model) and puts first on PATH for every target. signoff starts each bench as `python3`, so it is run through make (`make signoff`), or with build/venv/bin first on PATH, because a machine's own python3 may lack scipy. `signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, and `SIGNOFF FAIL` fails CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the project's ASAP7 device symbols |
| spice/ | levels above the leaves (tsp_loop, tsp_spine, tsp_top) and the co-simulation subcircuit |
| rtl/, tb/ | the controller and its self-checking bench |
| bench/ | the command benches (osc, cell, loop, model with jitter, spacing, logic, locked), their costs and the checks of their settings in bench/README.rst, and block testbenches in bench/blocks |
| model/ | the z-domain loop model (Python) |
| tools/ | the netlister that adds wire loads, the kit-cell extraction, the crossing runner, the doubled-wire runner and margins table, the area estimate, the loop bench's pricing script and the plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, datasheet, design review and failure notes |
| tests/ | unit tests of the netlister, the measurements and the bench code, with their inputs in tests/cases |
