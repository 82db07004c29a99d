# Tempspine

Tempspine is the eight-phase 4.0 GHz receive clock of a quad-lane serial receiver, on ASAP7 at 0.7 V ±5% and 0 to 100 °C. It is a dual-path ring PLL from a 250 MHz reference, whose integral path keeps its state in eight capacitor cells (semi-digital storage): the two cells of the active pair tune in analog, the others sit at a rail, and a pointer in the logic moves the pair when a cell's window comparator trips. The proportional path is a separate pump into a resistor and a small ripple capacitor. A clock spine carries the phases to four lanes.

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

Every figure is from pre-layout schematics with 0.15 fF of estimated wire load on every local net, made by one `signoff run signoff/temspine.toml` through `bash .ci/run` in a fresh clone of commit 413e337 (54 minutes on 8 cores) unless its row says otherwise. The divider margin is a lower bound, because the dividers divided correctly at every step of the bench up to twice the ring's top frequency. The oscillator runs load every phase with two kit inverters, where the loop has two phase buffers, so their frequencies stand about 9% above those of the loaded ring; no oscillator row's verdict depends on it.

The loop does not yet lock within 5 ps. The settling run keeps the PFD, both pumps, the eight cells, the mirror and the bias on transistors with the logic co-simulated, and replaces the ring and dividers by a model fitted to oscillator runs made by the same bench at the same corner, as the specification allows where the whole loop on transistors would take over 30 minutes (it costs 73 s of CPU per simulated nanosecond at tt). It starts from the band and cell levels that the oscillator runs give for 4.0 GHz, with the trim that calibration would reach, and the feedback 50 ps late, and runs 45 reference cycles. Its lock figure counts only if the phase error has moved by at most 1 ps over the last ten cycles, and no corner has settled by then. A 104-cycle run at tt of the deck that the bench wrote in the sign-off of commit b761164 drifts on to −11.6 ps. Most of it comes from the tuning cell: after the pointer restore its replica loop takes about 50 ns to balance the pump, and once settled the cell gains about 77 aC a reference cycle at zero phase error (tb_cell_balance at tt), which the loop cancels with 7 to 8 ps of phase error. doc/failures.rst has the details.

![Bands at tt](doc/plots/tuning_bands_tt.png) ![Settling at tt](doc/plots/lock_transient_tt.png)

tools/plots.py draws the bands from the oscillator bench's log of the sign-off above, and the settling plot from the 104-cycle run.

| Row | Limit | tt | ss | ff | Form | Bench |
|---|---|---|---|---|---|---|
| range_low, lowest band bottom | at most 3.0 GHz | 2.43 | 2.62 | 2.41 | transistors | osc bench |
| range_high, highest band top | at least 4.5 GHz | 7.94 | 6.70 | 8.99 | transistors | osc bench |
| band_overlap, least adjacent overlap | at least 25% | 38.8 | 39.3 | 38.8 | transistors | osc bench |
| divider_margin, above the ring's top | at least 10% | ≥ 100 | ≥ 100 | ≥ 100 | transistors | osc bench |
| lock_typical, phase error after settling | at most 5 ps | not settled (2.73 ps, moving 5.1 ps over the last ten cycles) | | | transistors with behavioural ring and dividers | loop bench, settling run |
| lock_every_corner | at most 5 ps | not settled (2.73 ps, moving 5.1 ps over the last ten cycles) | not settled (22.2 ps, moving 3.6 ps) | not settled (6.07 ps, moving 1.6 ps) | transistors with behavioural ring and dividers | loop bench, settling run |

Rows not listed here are open and stand in [signoff/pending](signoff/pending) with their reasons. The second run of the specification's pair, ten reference cycles of the whole design on transistors started in lock (bench/locked.py), needs a 1.5 ps step and about 90 minutes a corner, so it runs outside CI as `make locked`. Its one run so far, at tt with an earlier oscillator deck that carried the phase buffers, stopped in its operating point, so it has no figures yet. The block figures (bias currents, pump compliance, PFD reset pulse, cell pump mismatch and charge balance, ring tuning, divider speed, buffer and tap delays) are in [doc/datasheet.rst](doc/datasheet.rst), each with its testbench.

## Use

On a fresh machine with the tools below:

```
make lock     # the loop bench at the typical corner, prints its figures
make test     # the unit tests, the logic bench and the whole signoff run
```

`python3 -m model PARAMS.json` runs the z-domain loop model on a parameter file and prints its figures (doc/model.rst). It is not yet a sign-off bench, because the block benches that will write its parameters at each corner are still to come.

`make lock` takes about 40 minutes and ends with the settling run's verdict, and `make test` about an hour on 8 cores. `make` alone builds the netlists with wire loads into build/netlist and the co-simulated logic into build/cosim.

## Tools

tools/plots.py also needs matplotlib, which CI does not install because it draws no plots. The project needs ngspice 45 with OSDI and Verilator (d_cosim through vlnggen), xschem, Icarus Verilog, Python 3 with pytest, numpy and scipy (the loop model), the ASAP7 kit in `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, and `SIGNOFF FAIL` fails CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the project's ASAP7 device symbols |
| spice/ | levels above the leaves (tsp_loop) and the co-simulation subcircuit |
| rtl/, tb/ | the controller and its self-checking bench |
| bench/ | the command benches (osc, loop, locked) and block testbenches in bench/blocks |
| model/ | the z-domain loop model (Python) |
| tools/ | the netlister that adds wire loads, and the kit-cell extraction |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, datasheet, design review and failure notes |
| tests/ | unit tests of the netlister and the measurements |
