Tempspine datasheet
===================

Tempspine makes eight phases at 4.0 GHz from a 250 MHz reference for four
receiver lanes. This page gives the block figures. The loop rows and their runs
are in the README's table of results. Every figure here is from pre-layout
schematic transistors with 0.15 fF·kwire on every local net, measured with the
testbench named beside it (in bench/blocks) at the corner given. The testbenches
are design aids and run outside CI; the figures below are from their runs at
the time of the first loop, except those of the storage cell, whose section
names its runs.

Bias (tsp_bias)
---------------

.. list-table::
   :header-rows: 1

   * - Figure (tb_bias_dc, tb_bias_startup)
     - tt
     - ss
     - ff
   * - nbias reference current, µA
     - 9.91
     - 9.21
     - 11.18
   * - pbias reference current, µA
     - 10.04
     - 9.69
     - 11.11
   * - nint at div_sel 0 / 3, µA
     - 8.34 / 12.21
     - 7.81 / 11.19
     - 9.38 / 13.83
   * - power, µW
     - 147 to 198
     - 129 to 172
     - 176 to 236
   * - start-up from a 50 ns supply ramp, ns
     - 85.7
     - 103.9
     - 70.3

The current moves about 1% for each 1% of VDD and rises 26% from 0 to 100 °C.
At the ff_hot crossing (0.665 V, 100 °C, kres 1.15) nint was 5 to 8% below its
aim over the div_sel codes (``make crossings`` on commit 9c20a4e).

The keeper reference is a 4 µm nbias copy into a kp diode of six keeper
sources, and a kn diode fed by one keeper source, so that every cell's keeper
source and sink carry the same current. kp sits 0.235 V below VDD at tt and
0.195 V at ss, and kn at 0.234 and 0.215 V (operating points of the bias with
five cells, outside the testbenches). tb_bias_dc and tb_bias_startup were not
run again with it, so the figures above are those of the bias without it.

Proportional pump (tsp_cpprop)
------------------------------

The figures are from tb_cpprop_dc and tb_cpprop_pulse, run at each corner on
the pump with its dump node (commit 1ebeb6d).

.. list-table::
   :header-rows: 1

   * - Figure (tb_cpprop_dc, tb_cpprop_pulse)
     - tt
     - ss
     - ff
   * - up current at codes 0 / 10 / 31, µA
     - 41.3 / 80.8 / 162.5
     - 41.3 / 80.3 / 159.6
     - 42.1 / 82.5 / 166.4
   * - worst compliance error over vcm ± 0.16 V, %
     - 4.6
     - 5.8
     - 4.6
   * - up/down mismatch at vprop = vcm, %
     - 0.26
     - 0.37
     - 0.08
   * - net charge of a 40 ps overlap at code 10 / 31, as ps of up current
     - 0.14 / 0.27
     - 0.09 / 0.40
     - −0.10 / −0.24
   * - dump node against vprop before the overlap, code 10 / 31, mV
     - 0.07 / 0.51
     - −1.64 / −2.61
     - 0.26 / 0.29
   * - shift of vcm with both pumps idle at code 31, mV
     - 0.001
     - 0.001
     - 0.001

Mismatch reaches 7% at the ends of the ±0.16 V range. The testbenches hold vcm
at 0.35 V at every corner, 17.5 mV above the lock point at ss, which is why
the dump node's offset is larger there. The follower and its bias draw about
95 µA at tt.

Phase detector (tsp_pfd)
------------------------

.. list-table::
   :header-rows: 1

   * - Figure (tb_pfd_transfer, tb_pfd_controls)
     - tt
     - ss
     - ff
   * - reset pulse at zero error, ps
     - 37.6
     - 47.7
     - 31.6
   * - static offset, up minus down, ps
     - −1.21
     - −1.52
     - −1.14
   * - gain within ±5 ps of lock
     - 1.22 to 1.30
     - 1.26 to 1.32
     - 1.20 to 1.29
   * - guard clip of upi and dni, ns
     - 0.508
     - 0.466
     - 0.568
   * - wide window, ps
     - 54
     - 75
     - 38.5

There is no dead zone: the net pulse follows the error through ±2 ps at every
corner.

Storage cell (tsp_cell)
-----------------------

The cell figures below are from the cell bench (bench/cell.py, PFD, pumps,
bias, mirror and four cells, ref and fb edges coincident) and the model
bench's DC sweep of the cell and its runs of the held cells and comparators
(bench/model.py), run at each corner on the cell with keepers of equal
currents (commit af66001). The model bench's sweep at tt found no operating
point at 0.54 V, so its tt column is empty. The block testbenches' figures of
the earlier cell
(tb_cell_pulse, tb_cell_pump, tb_cell_hold, tb_cell_cmp) were not run again
and are left out.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - net charge of the tuning cell a cycle at zero phase error, L at 0.3 /
       0.5 / 0.7 of VDD, aC (cell)
     - 13.93 / −8.19 / −2.67
     - 19.20 / −17.81 / −15.77
     - 8.25 / −5.13 / −0.62
   * - first pulse after release against a settled cell, lesser of up and
       down, % (cell)
     - 101.3
     - 101.0
     - 101.9
   * - settled pump current at 0.5 VDD, lesser of up and down, µA (cell)
     - 12.83
     - 11.12
     - 14.79
   * - frequency moved by a parked cell between 125 mV inside its rail and
       the rail, MHz (cell)
     - 0.0070
     - 0.082
     - 0.0027
   * - pump current at mid-swing, up / down, µA (model)
     - —
     - 11.26 / 11.26
     - 14.79 / 14.79
   * - pump compliance, low to high, V (model)
     - —
     - 0.104 to 0.590
     - 0.084 to 0.689
   * - keeper current at mid-swing, up / down, nA (model)
     - —
     - 11.19 / 11.82
     - 13.48 / 14.43
   * - knee flags, low / high, V (model)
     - —
     - 0.163 / 0.467
     - 0.193 / 0.527
   * - park flags, low / high, V (model)
     - —
     - 0.137 / 0.523
     - 0.172 / 0.563
   * - idle leak at mid-swing, nA (model)
     - —
     - +0.047
     - −0.011
   * - weak hold resistance, MΩ (model)
     - —
     - 0.56
     - 0.40
   * - resting level of a held cell, high / low, V (model, loop_hold)
     - —
     - 0.538 / 0.127
     - 0.595 / 0.140
   * - comparator trips, cmp_hi / cmp_lo, V (model)
     - —
     - 0.380 / 0.285
     - 0.420 / 0.315
   * - Cs with kcap and its wire load, pF
     - 4.70
     - 5.41
     - 4.00

The cell's current at tt rises from about 0.83 µA to 7.94 µA between about
0.18 V and 0.47 V and is flat outside (DC sweep of one cell at tt, outside the
benches). The comparator trips are those of the
schematic without mismatch; the model draws their offsets by seed at 10 mV σ a
device.

The logic sets bup for L and bdn for U whenever the pumps run, and each cell
chooses its keeper from its own flags. A knee flag, a comparison of the
transconductor's replica currents at either end of its linear span, raises
the pair line kf, which the eight cells share. While kf is low, both L's keeper
toward VDD and U's toward ground run. Once a cell is past its knee, a cell
past its park flag, deeper in the flat zone, keeps its own keeper, and the
other cell tunes with none. At each corner the top park flag lies between
0.7 of VDD and the resting level of a cell held high, and the bottom one
between the resting level of a cell held low and the bottom knee flag, so a
cell released by a move is parked at once. The park flag's crossing is sharpened by an
inverter, because 10 nA passes a switch at 0.1 V of overdrive.

The cell has 187 transistors and 14 passives, against 168 and 16 with the
35 MΩ keepers. The sixteen resistors were 560 MΩ, about 0.011 mm² at 1 kΩ a
square and 0.1 µm width. The new keepers use three 1 µm devices and two 200 nm
switches a cell, with 30 small devices for the flags and
enables, and four devices in the bias (one of 4 µm). At 27 nm fin pitch and
54 nm gate pitch that is about 0.5 µm² a cell, about 5 µm² in all, an estimate
of device area without wiring.

Oscillator (tsp_mirror, tsp_ring)
---------------------------------

Ring frequency in GHz against the summed current, at vprop = 0.35 V
(tb_ring_tune, with the mirror and two kit-inverter loads a phase):

.. list-table::
   :header-rows: 1

   * - Isum, µA
     - 45
     - 85
     - 125
     - 165
     - 205
   * - tt
     - 2.00
     - 3.48
     - 4.75
     - 5.77
     - 6.57
   * - ss
     - 2.31
     - 3.75
     - 4.76
     - 5.42
     - 5.87
   * - ff
     - 1.62
     - 2.98
     - 4.26
     - 5.40
     - 6.40

Kp near 4 GHz is 7.3 GHz/V at tt, 4.5 at ss and 10.0 at ff. The ring leaves its
latched state only with start asserted (tb_ring_start). The mirror settles
within 125 ps (tb_mirror_step). Ring and mirror draw about 0.14 mW at 4 GHz at
tt.

Divider (tsp_div2, tsp_divm)
----------------------------

Both dividers divided correctly at every step up to the top of their testbench,
18 GHz for tsp_div2 and 8 GHz for tsp_divm, at tt, ss and ff (tb_div_div2,
tb_div_divm_fmax). After a restart the first fb edge comes on ring edge N − 1
(tb_div_restart). Both draw under 0.02 mW at a 4 GHz input.

Phase buffer and spine (tsp_phbuf, tsp_tap)
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure (tb_phbuf_load, tb_tap_spine)
     - tt
     - ss
     - ff
   * - buffer delay into a tap, ps
     - 33.6
     - 43.6
     - 27.6
   * - tap delay, lane to lane, ps (kwire 1 / 2)
     - 22 / 34
     - 31 / 49
     - 16 / 24
   * - lane edge, ps
     - 11
     - 16
     - 8
   * - power a tap at 4 GHz, mW (kwire 1 / 2)
     - 0.108 / 0.170
     - 0.104 / 0.166
     - 0.113 / 0.173

With doubled wire loads a tap's delay grows about 55% and its power about 58%.
Spine power at tt is 2.9 mW (kwire 1) and 4.5 mW (kwire 2). A fixed-seed
mismatch run at ss (tb_tap_mismatch, 8 seeds, 10 mV σ a device) gave 1.10 ps σ
for a buffer and 0.46 ps for a tap, about four times the plan's budget, so the
phase spacing row is at risk until the spacing bench is built.

Crossings
---------

The crossings pair each process corner with the low supply and with passives at
the opposite end from the transistors. They run outside CI, and their results
are recorded here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD, V
     - Temperature, °C
     - kres, kcap
   * - ss_cold
     - ss
     - 0.665
     - 0
     - 0.85
   * - ff_hot
     - ff
     - 0.665
     - 100
     - 1.15

We take the slow devices cold because their threshold is then highest, which
leaves the least overdrive at 0.665 V for the pumps' transmission gates and
current sources. With kres and kcap at 0.85 the storage capacitor is smallest
and the proportional resistor gives the least K_P for a given pump current. We
take the fast devices hot because their leakage is then largest, and with kres
and kcap at 1.15 the weak holds and keepers are weakest against it and the
beta multiplier gives its least current. ss_cold is not the slowest corner
for speed. Its highest band top (6.84 GHz) is above that at ss (6.20 GHz),
because the bias runs 7% above its aim with kres at 0.85, and its PFD reset
pulse is shorter (41.7 ps against 47.7 ps).

``make crossings`` runs both crossings and ``make crossing_ss_cold`` or
``make crossing_ff_hot`` one. tools/crossings.py copies each block's shortest
testbench from bench/blocks with the crossing's header in place of tt.inc, runs
it, then runs the cell bench (bench/cell.py) and the oscillator bench
(bench/osc.py) at the crossing, and judges each block figure against the figure
that its block must give in the loop. Logs, copied decks and a summary go to
build/work/crossings/CROSSING. The bias also runs its start-up testbench,
because the architecture document asks for start-up within 200 ns at every
crossing (Blocks and ports). For the modulus divider the restart testbench
(tb_div_restart) is taken, which took 108 s of CPU at ss_cold where
tb_div_divm had not ended after 120 s. For the PFD tb_pfd_transfer is taken for
its shorter run (62 ns against 70 ns of tb_pfd_controls, not timed). The
controller's testbench is not run, because the logic is RTL and only its
output inverters would see the crossing.

The latest run is one ``make -j2 crossings`` on the schematics of commit
0a37904 (the flat-ended storage cell, the bias with the larger nint and the
pump with its dump node), with the judgments of tools/crossings.py at f02acf2,
whose cell rules follow the flat-ended cell. It took 17.1 CPU minutes at
ss_cold and 16.4 at ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Needed in the loop
     - ss_cold
     - ff_hot
   * - nint at div_sel 2, µA (tb_bias_dc)
     - at least 11
     - 14.24, met
     - 12.50, met
   * - bias start-up, ns (tb_bias_startup)
     - at most 200
     - 82.9, met
     - 121.7, met
   * - lesser of up and down at code 31, µA (tb_cpprop_dc)
     - at least 160
     - 153.9, missed
     - 166.7, met
   * - iout at vc = VDD, µA (tb_cell_gm)
     - 5.6 to 10.4
     - 7.76, met
     - 7.54, met
   * - least step of iout, pA (tb_cell_gm)
     - above −1
     - −0.40, met
     - 12.2, met
   * - band overlap from iout alone, % (tb_cell_gm)
     - at least 25
     - 31.5, met
     - 28.4, met
   * - PFD reset pulse, static offset, ps (tb_pfd_transfer)
     - 30 to 50, within ±1
     - 41.7 met, −1.13 missed
     - 39.6 met, −1.41 missed
   * - tuning cell's charge at L = 0.3 / 0.5 / 0.7 of VDD, aC (cell bench)
     - at most 20
     - 16.9 / −39.0 / −26.2, missed
     - 13.7 / −0.13 / 0.48, met
   * - first pulse after release, % (cell bench)
     - at least 99
     - 99.93, met
     - 100.1, met
   * - settled pump current, µA (cell bench)
     - at least 11
     - 12.93, met
     - 11.97, met
   * - frequency moved by a parked cell, MHz (cell bench)
     - at most 0.2
     - 0.0017, met
     - 0.160, met
   * - lowest band bottom / highest band top, GHz (osc bench)
     - at most 3.0 / at least 4.5
     - 2.82 / 5.03, met
     - 2.67 / 4.64, met
   * - least band overlap, % (osc bench)
     - at least 25
     - 32.2, met
     - 28.5, met

The divider, mirror and ring start-up figures are as in the first run below
(tsp_div2 at least 18 GHz, no count error after a restart, settling 115 and
135 ps, the ring leaving its latched state at 6.37 and 6.04 GHz). The tuning
cell's charge at ss_cold is the new cell's miss: −39.0 aC at mid level, where
the first run's cell had −36.0 aC, so the steering gates' overdrive with a
slow, cold threshold at 0.665 V is still its likely cause. The PFD's offset and
the pump's top code at ss_cold are as in the first run.

The first run, below, is one ``make -j2 crossings`` at commit 9c20a4e, on
netlists built from that commit's schematics (unchanged since 79a3cbd).

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Figure
     - Needed in the loop
     - ss_cold
     - ff_hot
   * - tsp_bias
     - tb_bias_dc
     - nint at div_sel 2, µA
     - at least 11 (a)
     - 11.79, met
     - 10.22, missed
   * - tsp_bias
     - tb_bias_startup
     - start-up, ns
     - at most 200 (b)
     - 79.7, met
     - 95.3, met
   * - tsp_cpprop
     - tb_cpprop_dc
     - lesser of up and down at code 31, µA
     - at least 160 (a)
     - 154.2, missed
     - 167.1, met
   * - tsp_cell
     - tb_cell_gm
     - iout at vc = VDD, isum at 0.4 V, µA
     - 14 to 26 (c)
     - 18.5, met
     - 18.0, met
   * - tsp_cell
     - tb_cell_gm
     - least step of iout on the 5 mV grid, pA
     - above 0 (c)
     - 3.1, met
     - 311, met
   * - tsp_cell
     - tb_cell_gm
     - band overlap from iout alone, %
     - at least 25 (d)
     - 34.8, met
     - 37.4, met
   * - tsp_div2
     - tb_div_div2
     - highest input divided, GHz
     - 10% above the ring's top at the crossing (b)
     - at least 18 against 8.47, met
     - at least 18 against 8.59, met
   * - tsp_divm
     - tb_div_restart
     - codes whose first fb edge after a restart misses ring edge N − 1
     - none (e)
     - 0, met
     - 0, met
   * - tsp_mirror
     - tb_mirror_step
     - slowest settling of vbp and vbn to 1%, ps
     - at most 2000 (b)
     - 115, met
     - 135, met
   * - tsp_pfd
     - tb_pfd_transfer
     - reset pulse at zero error, ps
     - 30 to 50 (b)
     - 41.7, met
     - 39.6, met
   * - tsp_pfd
     - tb_pfd_transfer
     - static offset, up minus down, ps
     - within ±1 (b)
     - −1.13, missed
     - −1.41, missed
   * - tsp_pfd
     - tb_pfd_transfer
     - lesser gain at ±2 ps
     - at least 0.5, no dead zone (b)
     - 1.33, met
     - 1.22, met
   * - tsp_ring
     - tb_ring_start
     - frequency after release from the latched state, at 80 and 160 µA of isum, GHz
     - oscillates (f)
     - 6.37, met
     - 6.04, met
   * - tsp_phbuf
     - tb_phbuf_load
     - delay into a tap from a 35 ps ramp, ps
     - outside the loop
     - 39.4
     - 33.1
   * - tsp_tap
     - tb_tap_spine
     - slowest tap delay, lane to lane (kwire 1), ps
     - outside the loop
     - 28.8
     - 26.6

Sources of the figures needed: (a) the architecture document, Loop
parameters; (b) the architecture document, Blocks and ports; (c) the design
notes, Oscillator path; (d) the architecture document, Semi-digital storage;
(e) this datasheet, Divider; (f) the design notes, Ports. A gain of half the
unit gain within ±2 ps of lock is our threshold for a dead zone. The ring's top
for tsp_div2 is the oscillator bench's top frequency at the same crossing
(band 7 with every cell at VDD and vprop at vcm + 0.16 V). The pump testbench
takes nbias from an ideal 10 µA, and at ss_cold the bias gives 10.7 µA, which
would bring code 31 to about 165 µA in the loop.

The cell and oscillator benches at the crossings, against the specification's
limits and the project's own rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot
   * - range_low, lowest band bottom, GHz
     - at most 3.0
     - 2.38
     - 2.22
   * - range_high, highest band top, GHz
     - at least 4.5
     - 6.84
     - 6.95
   * - band_overlap, least adjacent overlap, %
     - at least 25
     - 38.1
     - 38.3
   * - divider_margin, above the ring's top, %
     - at least 10
     - ≥ 100
     - ≥ 100
   * - cell_charge, tuning cell's net charge a cycle, aC
     - at most 20
     - 36.0 (missed)
     - 8.3
   * - cell_release, first pulse after a hold is dropped, %
     - at least 99
     - 101.6
     - 104.0
   * - cell_park, frequency moved by a parked cell, MHz
     - at most 0.2
     - 274 (missed)
     - 225 (missed)
   * - cell_pump, settled pump current, µA
     - at least 11
     - 11.04
     - 9.92 (missed)

The divider margin is a lower bound, because every code divided correctly at
both tested frequencies. At ss_cold the tuning cell's charge is −36.0 aC a
cycle with L at 0.333 V (13.2 at 0.200 V, −20.4 at 0.465 V). At ff_hot the
pump current follows nint, which is 5 to 8% below its aim over the div_sel
codes, because the beta multiplier's current falls as its resistor grows. The park figure
misses at every design corner as well.

Both crossings ran side by side, one ngspice thread each, with other work on
the machine. Their cost in CPU seconds, from the same run:

.. list-table::
   :header-rows: 1

   * - Run
     - ss_cold
     - ff_hot
   * - tb_pfd_transfer
     - 129
     - 125
   * - tb_div_restart
     - 85
     - 86
   * - tb_ring_start
     - 46
     - 45
   * - tb_div_div2
     - 37
     - 38
   * - the other seven testbenches
     - 45
     - 45
   * - cell bench
     - 267
     - 257
   * - oscillator bench
     - 342
     - 335
   * - all, CPU minutes
     - 15.8
     - 15.5

The whole ``make crossings`` costs 31 CPU minutes.
