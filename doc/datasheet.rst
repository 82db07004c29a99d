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

The keeper reference is a 4 µm nbias copy into a kp diode of six 1 µm fins,
and a kn diode fed by one kp fin's copy, so that every 1 µm fin copy in the
cells carries the same current, about 10 nA. The cells' keeper tails, the
bleeds of their diodes and of the pair line are such copies, and the keepers
themselves are mirrors of the cells' own diodes (Storage cell). kp sits
0.235 V below VDD at tt and 0.195 V at ss, and kn at 0.234 and 0.215 V
(operating points of the bias with five cells, outside the testbenches).
tb_bias_dc and tb_bias_startup were not run again with it, so the figures
above are those of the bias without it.

Proportional pump (tsp_cpprop)
------------------------------

The trim is an exponent on a mantissa. The mantissa (trim2 to trim0) switches
source and sink segments of 19, 38 and 76 fins beside a base of 247 fins, so a
mantissa step is 1/13 of the base. The exponent (trim4 and trim3) sets how much
of the source diode is in against the 10 µA copy of nbias: 124, 75, 46 or 28
fins, so that a segment fin carries 10/124 to 10/28 µA. Each exponent step
raises the current 1.60 to 1.63 times, more than the 20/13 that the mantissa
gives back when it wraps, so the current rises at every code, and no step is
more than 7.7% of the code below it. The sink diode copies the source's fin
current (33 into 35 fins), so the sink follows the exponent. Reset's mid-scale
code 16 is exponent 2 with the mantissa at zero, 55.5 µA at tt, which is near
the need at N = 16.

We sized the range from the need at every corner and N. The need is the up
current at which the calibration count reaches cal_target, with the count taken
from the response of R ∥ Cr to the calibration's pulses and the ring's
frequency against vprop at that N's lock point. The frequencies come from ring
runs of the model bench's ring deck (schematic transistors, commit dbb8a2c,
whose ring and mirror are unchanged since) with the cells' current set for
N/4 ns and vprop at vcm and ±40 mV, or at nine points from −0.16 to +0.16 V
where marked. The counts were computed from them as the model computes its
calibration. The bias gives 13% more current at ff, where the need is least,
so in segment fins the needs span 3.6 to 1.

.. list-table:: Kp at the lock point (GHz/V) and needed up current (µA)
   :header-rows: 1

   * - Corner
     - N = 12
     - N = 14
     - N = 16
     - N = 18
   * - tt
     - 10.86 / 36.3
     - 10.26 / 44.6
     - 9.80 / 54.1
     - 9.45 / 64.6
   * - ss
     - 6.90 / 49.4
     - 6.63 / 62.3
     - 6.42 / 79.1 (a)
     - 6.22 / 95.6 (a)
   * - ff
     - 14.54 / 32.7
     - 13.61 / 40.6
     - 12.88 / 48.8
     - 12.29 / 57.4
   * - ss_cold
     - 9.00 / 51.2
     - 8.61 / 64.6
     - 8.34 / 75.9
     - 8.11 / 99.8 (a)
   * - ff_hot
     - 9.96 / 35.4
     - 9.43 / 43.4
     - 9.02 / 51.7
     - 8.69 / 60.2

(a) Through F(vprop) at nine points. At ss, N = 18 the straight line through
±40 mV gives 84.5 µA, because the ring gains only 607 MHz at +0.16 V.

The up current of every code in µA, with vprop at vcm and the loop's own bias,
is below (loop_trim, the loop bench's pump sweep, run at each corner on
schematic transistors, commit bc2cdd1).

.. csv-table::
   :header: Code, tt, ss, ff, ss_cold, ff_hot

   0, 21.1, 20.1, 23.9, 22.4, 20.6
   1, 22.7, 21.7, 25.8, 24.1, 22.1
   2, 24.4, 23.2, 27.6, 25.8, 23.7
   3, 26.0, 24.7, 29.4, 27.5, 25.3
   4, 27.6, 26.2, 31.3, 29.2, 26.8
   5, 29.2, 27.8, 33.1, 30.9, 28.4
   6, 30.8, 29.3, 34.9, 32.6, 29.9
   7, 32.5, 30.8, 36.8, 34.3, 31.5
   8, 34.5, 32.6, 39.0, 36.5, 33.2
   9, 37.1, 35.1, 42.0, 39.3, 35.7
   10, 39.8, 37.5, 45.0, 42.1, 38.3
   11, 42.4, 40.0, 48.0, 44.9, 40.8
   12, 45.0, 42.5, 51.0, 47.6, 43.3
   13, 47.7, 44.9, 54.0, 50.4, 45.8
   14, 50.3, 47.4, 57.0, 53.2, 48.3
   15, 52.9, 49.9, 60.0, 56.0, 50.8
   16, 55.5, 52.1, 62.9, 58.7, 53.0
   17, 59.7, 56.0, 67.7, 63.2, 57.0
   18, 64.0, 60.0, 72.5, 67.7, 61.1
   19, 68.2, 63.9, 77.3, 72.1, 65.1
   20, 72.4, 67.8, 82.1, 76.6, 69.1
   21, 76.6, 71.7, 86.9, 81.0, 73.1
   22, 80.8, 75.6, 91.7, 85.4, 77.1
   23, 85.0, 79.5, 96.5, 89.8, 81.1
   24, 89.8, 83.6, 101.9, 94.8, 85.3
   25, 96.7, 89.9, 109.7, 102.0, 91.8
   26, 103.5, 96.1, 117.5, 109.1, 98.2
   27, 110.3, 102.3, 125.2, 116.2, 104.6
   28, 117.0, 108.5, 132.9, 123.2, 111.1
   29, 123.8, 114.7, 140.7, 130.3, 117.5
   30, 130.6, 120.9, 148.4, 137.3, 123.9
   31, 137.3, 127.0, 156.1, 144.3, 130.3

Calibration lands on these codes. The model bench's lines are from its runs on
bc2cdd1 (model, with Kp taken at N = 16's lock point for every N). The
estimates take the same count with each N's own Kp from the table above and
the codes above, through F(vprop) where it was measured.

.. list-table:: Calibrated trim code (count)
   :header-rows: 1

   * - Corner
     - N = 12
     - N = 14
     - N = 16
     - N = 18
   * - tt, model bench
     - 10 (48)
     -
     - 15 (48)
     - 17 (48)
   * - ss, model bench
     - 16 (48)
     -
     - 21 (50)
     - 23 (48)
   * - ff, model bench
     - 7 (50)
     -
     - 11 (50)
     - 13 (50)
   * - tt, estimate
     - 9
     - 12
     - 15
     - 18
   * - ss, estimate
     - 15
     - 18
     - 22
     - 25
   * - ff, estimate
     - 4
     - 8
     - 11
     - 14
   * - ss_cold, estimate
     - 13
     - 17
     - 19
     - 24
   * - ff_hot, estimate
     - 8
     - 12
     - 15
     - 18

With each N's own Kp and the measured F(vprop) in the model, the sign-off of
d9e6947 (model bench, model on transistor parameters) calibrated to codes 9, 16
and 18 at tt, 16, 22 and 26 at ss, and 4, 11 and 14 at ff for N = 12, 16 and 18,
with counts of 48 to 51 and no cal_fail.

Every estimated case lands inside codes 4 to 25, and the sign-off's inside 4 to
26. At ss, N = 18 the count through
F(vprop) never falls from one code to the next, and the top code counts 61,
20% above cal_target (66 at ss_cold). With these codes the model bench gives a
bandwidth of 10.21 to 11.43 MHz at tt, 10.28 to 11.16 MHz at ss and 9.80 to
12.10 MHz at ff, with peaking of at most 1.17, 0.87 and 1.46 dB.

The block figures are from tb_cpprop_dc and tb_cpprop_pulse, run at each
corner on the pump with its dump node and an ideal 10 µA reference (schematic
transistors, commit bc2cdd1).

.. list-table::
   :header-rows: 1

   * - Figure (tb_cpprop_dc, tb_cpprop_pulse)
     - tt
     - ss
     - ff
   * - up current at codes 0 / 10 / 31, µA
     - 21.2 / 39.9 / 137.8
     - 21.4 / 39.9 / 134.7
     - 21.6 / 40.7 / 141.0
   * - largest and least step between codes, % of the code below
     - 7.7 / 4.0
     - 7.6 / 3.5
     - 7.7 / 3.9
   * - worst compliance error over vcm ± 0.16 V, %
     - 4.9
     - 5.7
     - 4.9
   * - up/down mismatch at vprop = vcm over codes 0, 10, 16 and 31, %
     - −1.6 to +1.0
     - −2.2 to +0.3
     - −2.0 to +0.7
   * - net charge of a 40 ps overlap at code 10 / 31, as ps of up current
     - −0.14 / 0.66
     - −0.59 / 0.44
     - −0.33 / 0.45
   * - dump node against vprop before the overlap, code 10 / 31, mV
     - −0.38 / 1.66
     - −1.95 / −0.72
     - 0.01 / 1.40
   * - shift of vcm with both pumps idle at code 31, mV
     - 0.001
     - 0.001
     - 0.001

Mismatch reaches 9% at the ends of the ±0.16 V range at code 0. At vcm it
moves with the fin current, from dn above up at exponent 0 to up above dn at
exponent 3. Calibration counts the sum of the two, so mismatch does not move
the trim. The
testbenches hold vcm at 0.35 V at every corner, 17.5 mV above the lock point at
ss, which is why the dump node's offset is larger there. The follower and its
bias draw about 95 µA at tt.

The planted fault tests/faults/prop_top_leg_on.patch (bit 4 always on) was
applied to a copy of bc2cdd1 and run through the model bench at ff.
Calibration ended at code 0 with counts of 86, 64 and 58 and cal_fail at
N = 12, 16 and 18, and the bandwidth reached 20.28 MHz at N = 12 (model).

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
(bench/model.py), run at each corner on the schematics of 7a05854. The model
bench's rows read the same as on 67db51d (model bench as of 07cf24f), because
the pump, keepers, holds and comparators are unchanged. The block testbenches' figures
of the earlier cell (tb_cell_pulse, tb_cell_pump, tb_cell_hold, tb_cell_cmp)
were not run again and are left out.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - net charge of the tuning cell a cycle at zero phase error, L at 0.3 /
       0.5 / 0.7 of VDD, aC (cell)
     - 14.16 / −7.98 / −2.81
     - 19.37 / −18.27 / −15.80
     - 8.16 / −5.11 / −0.49
   * - first pulse after release against a settled cell, lesser of up and
       down, % (cell)
     - 101.1
     - 100.6
     - 101.7
   * - settled pump current at 0.5 VDD, lesser of up and down, µA (cell)
     - 12.83
     - 11.12
     - 14.80
   * - frequency moved by a parked cell between 125 mV inside its rail and
       the rail, MHz (cell)
     - 0.0120
     - 0.143
     - 0.0045
   * - pump current at mid-swing, up / down, µA (model)
     - 12.85 / 12.85
     - 11.26 / 11.26
     - 14.79 / 14.79
   * - pump compliance, low to high, V (model)
     - 0.090 to 0.645
     - 0.104 to 0.590
     - 0.084 to 0.689
   * - keeper current at mid-swing, up / down, nA (model)
     - 8.87 / 9.42
     - 7.53 / 8.01
     - 10.49 / 11.26
   * - knee flags, low / high, V (model)
     - 0.180 / 0.504
     - 0.166 / 0.458
     - 0.192 / 0.530
   * - park flags, low / high, V (model)
     - 0.157 / 0.544
     - 0.134 / 0.531
     - 0.168 / 0.568
   * - idle leak at mid-swing, nA (model)
     - −0.007
     - +0.050
     - −0.011
   * - weak hold resistance, MΩ (model)
     - 0.48
     - 0.56
     - 0.40
   * - resting level of a held cell, high / low, V (model, loop_hold)
     - 0.567 / 0.133
     - 0.538 / 0.127
     - 0.595 / 0.140
   * - comparator trips, cmp_hi / cmp_lo, V (model)
     - 0.400 / 0.300
     - 0.380 / 0.285
     - 0.420 / 0.315
   * - Cs with kcap and its wire load, pF
     - 8.40
     - 9.66
     - 7.14

The cell's current at tt is 0.03 µA at vc = 0, 2.81 µA at Vd, 8.39 µA at Vu
and 11.07 µA at VDD, and flat below the bottom knee and above the top one
(tb_cell_gm at tt). The comparator trips are those of the schematic without mismatch;
the model draws their offsets by seed at 10 mV σ a device.

The logic sets bup for L and bdn for U whenever the pumps run, and each cell
chooses its keeper from its own flags. A knee flag, a comparison of the
transconductor's replica currents at either end of its linear span, feeds the
pair line kf, which the eight cells share and each loads with a diode. While
kf is low, both L's keeper toward VDD and U's toward ground run. Once a cell is
past its knee, a cell past its park flag, deeper in the flat zone, keeps its
own keeper, and the other cell tunes with none. At each corner the top park
flag lies between 0.7 of VDD and the resting level of a cell held high, and
the bottom one between the resting level of a cell held low and the bottom
knee flag, so a cell released by a move is parked at once.

Each keeper is a 1 µm source (L) or sink (U) that mirrors half the current of
a diode. Two tails of two kn units feed the diode: the pair tail while kf is
below vd, the park tail once the park flag (npt or npb) falls below vd (L) or
vu (U). A tail that is not steered into the diode goes to VDD, and bup or bdn
low pulls the diode to VDD, so a keeper stops whenever the pumps stop. A
bleed on every diode and on kf gives each node a level when nothing feeds it.
No gate or switch stands between a flag and a keeper, so every node of the
cell moves smoothly through the flags' switching points. The model bench's DC
sweep passes them without gmin stepping at tt and ss, and with one round in
its lower half at ff.

The cell has 190 transistors and 14 passives, against 168 and 16 with the
35 MΩ keepers, whose sixteen resistors were 560 MΩ, about 0.011 mm² at 1 kΩ a
square and 0.1 µm width. The keepers and flags use 38 devices a cell: twelve
of 1 µm (20 fins), four of 4 µm (5 fins), eight of 200 nm (24 fins) and
fourteen short ones. At 27 nm fin pitch and 54 nm gate pitch that is about
1.4 µm² a cell, about 11 µm² in all, an estimate of device area without
wiring.

Oscillator (tsp_mirror, tsp_ring)
---------------------------------

The mirror's base current comes from a Vgs/R reference inside tsp_mirror, whose
current falls slightly with temperature, and nbias only starts it. With no
cells' current the base is 42.8 µA at tt, 34.6 at ss and 51.5 at ff
(tb_ring_tune), and over every corner at 0 and 100 °C and at 0.665 and
0.735 V it stays within 34.3 to 52.1 µA, 3 to 5% lower at 100 °C than at 0 °C
(transistor operating points of bias and mirror on 7a05854). The bias and the reference start within
125 ns of a 50 ns supply ramp at tt, ss and ff (tb_bias_startup, which holds the
mirror).

Ring frequency in GHz against the whole summed current, base and cells, at
vprop = 0.35 V (tb_ring_tune on transistors, schematics of 7a05854, with the
mirror and two kit-inverter loads a phase):

.. list-table::
   :header-rows: 1

   * - Isum, µA
     - 65
     - 85
     - 125
     - 165
     - 205
   * - tt
     - 3.66
     - 4.60
     - 6.25
     - 7.57
     - 8.61
   * - ss
     - 4.19
     - 5.08
     - 6.43
     - 7.32
     - 7.93
   * - ff
     - 2.95
     - 3.81
     - 5.42
     - 6.86
     - 8.11

The ring runs at 4 GHz with 72.3 µA at tt, 61.3 at ss and 89.6 at ff, where Kp
is 10.3, 6.4 and 13.9 GHz/V. The ring leaves its latched state only with start
asserted (tb_ring_start). The mirror settles within 125 ps (tb_mirror_step).
Ring and mirror draw about 0.13 mW at 4 GHz at tt.

Bands
~~~~~

The oscillator bench at the three corners, and its bands mode (every band end,
``make range_ends``) at each corner with its own process and passives at 0 and
100 °C and at 0.665 and 0.735 V, on transistors, schematics of 7a05854 (the
three corners also in the sign-off of 391faf0; the divider
runs only at the three corners):

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin_ghz (at most 3.0)
     - fmax_ghz (at least 4.5)
     - overlap_pct (at least 25)
     - divider_margin_pct (at least 10)
   * - tt
     - 2.398
     - 5.692
     - 34.19
     - ≥ 100
   * - ss
     - 2.291
     - 5.046
     - 33.02
     - ≥ 100
   * - ff
     - 2.573
     - 6.347
     - 34.20
     - ≥ 100
   * - tt, 0.665 V, 0 °C
     - 2.203
     - 5.289
     - 35.33
     - not run
   * - tt, 0.735 V, 0 °C
     - 2.423
     - 5.888
     - 34.47
     - not run
   * - tt, 0.665 V, 100 °C
     - 2.518
     - 5.643
     - 32.50
     - not run
   * - tt, 0.735 V, 100 °C
     - 2.666
     - 6.156
     - 31.89
     - not run
   * - ss, 0.665 V, 0 °C
     - 2.000
     - 4.751
     - 35.73
     - not run
   * - ss, 0.735 V, 0 °C
     - 2.245
     - 5.370
     - 34.95
     - not run
   * - ss, 0.665 V, 100 °C
     - 2.291
     - 5.046
     - 33.02
     - not run
   * - ss, 0.735 V, 100 °C
     - 2.451
     - 5.571
     - 32.44
     - not run
   * - ff, 0.665 V, 0 °C
     - 2.365
     - 5.775
     - 35.09
     - not run
   * - ff, 0.735 V, 0 °C
     - 2.573
     - 6.347
     - 34.20
     - not run
   * - ff, 0.665 V, 100 °C
     - 2.721
     - 6.187
     - 32.18
     - not run
   * - ff, 0.735 V, 100 °C
     - 2.861
     - 6.676
     - 31.57
     - not run

The band tops at the slow and cold end and the band bottoms at the fast and hot
end set the range: the eight cells span 2.2:1 to 2.5:1 at every condition,
against 1.5:1 for 3.0 to 4.5 GHz, while the band centre (the geometric mean
of the lowest and highest band ends) moves 1.42:1 over the twelve conditions. The range rows of CI (range_low_ends and range_high_ends)
run the bench's range mode, band 1's bottom and band 7's top alone, at the same
twelve conditions.

Divider (tsp_div2, tsp_divm)
----------------------------

Both dividers divided correctly at every step up to the top of their testbench,
18 GHz for tsp_div2 and 8 GHz for tsp_divm, at tt, ss and ff (tb_div_div2,
tb_div_divm_fmax). After a restart the first fb edge comes on ring edge N − 1
(tb_div_restart). Both draw under 0.02 mW at a 4 GHz input.

Phase buffer and spine (tsp_phbuf, tsp_tap)
-------------------------------------------

The table is from the first cut's two-stage buffer and four-copy tap, whose
testbenches have not been run again on the sizes of Phase spacing. The lane
delays of the present sizes are under Spine.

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
A fixed-seed mismatch run of the first cut at ss (tb_tap_mismatch, 8 seeds,
10 mV σ a device) gave 1.10 ps σ for a buffer and 0.46 ps for a tap, about four
and three times the plan's budget. Phase spacing gives the present figures.

Spine (tsp_spine, tsp_top)
--------------------------

The spine carries each of the eight phases through four tsp_tap instances in
series, one at each lane, so it holds 32 taps. Each tap is a 150 µm segment
(300 Ω·kres and 30 fF·kcap·kwire as a three-section π ladder) followed by the
repeater that drives the next segment and its lane. The fourth tap of a phase
drives no segment. The phase interpolators that the lanes feed are not designed
yet, so every lane is loaded with 10 fF, the load that the tap's lane driver
was sized for.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - the spine's own supply, apart from the loop's in tsp_top
   * - in0 to in7
     - in
     - phase buffer outputs out0 to out7 of tsp_loop
   * - laneJ_K (J = 0 to 3, K = 0 to 7)
     - out
     - phase K at lane J, lane 0 nearest the loop, lanes first by lane and then by phase

tsp_top holds tsp_loop, the co-simulated controller (tsp_ctrl_cosim, wired as
in the loop bench's settling deck) and tsp_spine. Its ports are vdd, a separate
vdd_spine, vss, ref, rst_n, the register port (reg_we, reg_addr2 to 0,
reg_wdata7 to 0), the status outputs range_edge, locked and p2 to p0, and the
32 lane outputs. A deck that uses it includes the corner header, the leaf
netlists, spice/tsp_loop.spice, spice/tsp_spine.spice and a controller: the
co-simulated RTL (build/cosim/tsp_ctrl_cosim.spice), or, in the locked bench,
a subcircuit of the same name and ports with the outputs held at their lock
levels. tests/test_netlist.py checks that every subcircuit call in the three
levels matches its subcircuit's port count, that each phase runs through four
taps to its own lanes, that out0 to out7 reach in0 to in7 in order, and that
the controller meets the loop on the same nets as in the loop bench's
co-simulated deck. The locked bench simulates tsp_top on transistors (Locked
bench).

The figures below are from tb_spine_lanes at tt on commit b2d351b (the
four-stage phase buffer and the eight-copy tap of Phase spacing), run with
``make block TB=tb_spine_lanes.sp``. Eight trapezoids at 4 GHz, 31.25 ps apart,
drive the phase buffers through 1 kΩ with 30 ps edges, and each phase also
drives a dummy buffer into a kit inverter, as in the loop. Delays are from the
buffer output (the spine input) to the lane at VDD/2, and power is the mean
over four cycles (1.25 to 2.25 ns). They are schematic figures on transistors.

.. list-table::
   :header-rows: 1

   * - Figure (tb_spine_lanes, tt)
     - kwire 1
     - kwire 2
   * - delay to lane 0, rise / fall, ps
     - 25.7 / 26.0
     - 35.1 / 35.3
   * - delay to lane 1, rise / fall, ps
     - 48.0 / 49.2
     - 70.3 / 72.1
   * - delay to lane 2, rise / fall, ps
     - 70.3 / 72.4
     - 105.5 / 108.9
   * - delay to lane 3, rise / fall, ps
     - 93.6 / 96.6
     - 142.0 / 146.9
   * - spine power, mW
     - 2.99
     - 4.56
   * - eight phase buffers into the spine, mW
     - 0.72
     - 1.21

Every phase gave the same delays to the printed 0.001 ps, and the spacing of
adjacent phases at lane 3 was 31.25 ps to within 0.001 ps. This deck has no
mismatch and an ideal supply, so it says nothing about the phase spacing row,
which needs the spacing bench's seeds at ss (Phase spacing). The fall delay
grows about 1 ps a tap more than the rise (1.6 ps at kwire 2), so the high time
at lane 3 is about 2.7 ps (4.8 ps) longer than at lane 0, out of 125 ps. The
spine's power is within the plan's 5.0 and 8.0 mW. With the 1.45 mW of the loop
and its two-stage buffers from the locked bench, the design draws about 4.4 mW
at tt, against the specification's 30 mW, but the figures come from separate
decks and the power row needs them from one run.

The first cut (commit 74e1a60, two-stage buffer and four-copy tap) gave 91.2 /
93.7 ps to lane 3 at kwire 1 and 136.0 / 140.0 ps at kwire 2, 2.94 and 4.47 mW
for the spine, and 0.63 and 1.11 mW for the eight buffers.

The run took 321 s of CPU for both transients. Each was 5,443 accepted and no
rejected points at a 0.5 ps step limit with 3.26 Newton iterations a point, and
took about 160 s, of which 142 s were device loads over about 1,950 devices.

Phase spacing
-------------

The spacing bench (bench/spacing.py, a command bench of the sign-off) gives the
phase_spacing row. Its deck holds the bias, the mirror and the ring as the
oscillator bench runs them, with the eight cells replaced by the current they
sink at DC, the nine phase buffers (eight into the spine, the divider's into a
kit INVx1) and the seven dummies, and the whole spine (spice/tsp_spine.spice)
with its 10 fF lane loads. The cells' levels are found first by false position
along the oscillator bench's band line, from band 5, until the loaded ring runs
within 2% of 4.0 GHz, and a band end that is already within 2% is taken as it
is. The ring is released at 0.3 ns. The rising edges of the eight phases at
lane 3 are taken over two periods from 1.0 ns, each spacing is
the time from a phase's edge to the next edge of the phase after it (phase 7 to
phase 0 of the next period), and T is the mean period of phase 0 over the same
two periods.

At ss the bench runs the design without mismatch and then eight seeds. In each
seed every transistor of the ring, the sixteen buffers and the 32 taps (2,026
devices) gets its own delvtrand from Python's ``random.Random(seed).gauss`` with
10 mV σ, seeds 1 to 8. ASAP7 has no mismatch models, so this draw stands in for
them, and the bench says so in its output. Each seed's run starts the ring
from the running state of the run without mismatch at 1.0 ns (its 25 nodes held
as initial conditions, start released) and takes the lane edges from 0.45 ns,
which saves a fifth of the iterations. At ss every spacing of the eight seeds
read within 0.017 ps of runs from rest. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - spacing_error_ps
     - largest deviation of a spacing from T/8 over the eight spacings and eight seeds (ss only)
   * - spacing_sigma_ps
     - standard deviation of each spacing over the seeds, pooled over the eight (ss only)
   * - nominal_error_ps
     - largest deviation of a spacing from T/8 without mismatch
   * - freq_ghz
     - 1/T without mismatch
   * - cpu_min
     - ngspice CPU time of the bench

The row is judged at ss only, so at tt and ff the bench runs the design
without mismatch and prints its systematic spacing (nominal_error_ps) and
frequency, and says so in its output. The project's own row spacing_systematic
holds nominal_error_ps to the plan's 0.3 ps of systematic spacing at every
corner. It is met while phase_spacing is not, so a crash of the bench fails the
sign-off, and the planted fault (tests/faults/spine_crossed_phase.patch, the
second tap of phase 3 fed from phase 2's first segment) is aimed at it. On a
patched copy of 125458e the bench gave nominal_error_ps of 217.3, 219.5 and
216.5 ps at tt, ss and ff, and spacing_error_ps of 218.1 ps at ss, and
``signoff sim`` at tt on 49f857f judged spacing_systematic met at 0.0059 ps.

The figures below are schematic transistors from ``bench/spacing.py --corner
CORNER`` on commit 6bf3be6 at tt and ff and 7b7d13a at ss (the same bench but
for a comment), and ``signoff sim signoff/temspine.toml spacing --corner
ss_0p665v_100c`` on 6bf3be6 gave the same ss figures (nominal_error_ps 0.0014,
7.71 CPU minutes), and on 355b3bf it judged phase_spacing missed at 6.752 ps
and spacing_systematic met at 0.0014 ps (6.78 CPU minutes). The schematics are those of b2d351b.

.. list-table::
   :header-rows: 1

   * - Figure (spacing)
     - tt
     - ss
     - ff
     - limit
   * - spacing_error_ps, worst of 8 spacings and 8 seeds
     -
     - 6.75 (missed)
     -
     - at most 3, ss only
   * - spacing_sigma_ps
     -
     - 2.48
     -
     -
   * - nominal_error_ps, without mismatch
     - 0.006
     - 0.001
     - 0.019
     -
   * - freq_ghz, without mismatch
     - 4.026
     - 3.987
     - 4.042
     -

The worst spacing of each seed at ss was 4.46, 4.98, 6.75, 3.36, 3.43, 2.79,
3.50 and 5.05 ps for seeds 1 to 8, and the period moved from 240.6 to 262.5 ps
with the seed (250.8 ps without mismatch). The row is missed. Runs with
mismatch on one group of devices at a time (4 seeds at ss, the bench of
9a429f2) put most of the spread in the ring's starving sources:

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Devices
     - Spacing σ, ps
     - Worst spacing, ps
   * - ring starving sources (l=40n on vbp and vbn)
     - 32
     - 2.46
     - 6.86
   * - ring inverters
     - 32
     - 0.41
     - 0.82
   * - ring latches
     - 16
     - 0.39
     - 1.02
   * - ring proportional legs
     - 8
     - 0.39
     - 0.84
   * - phase buffers
     - 384
     - 0.55
     - 1.62
   * - spine
     - 1,536
     - 0.57
     - 1.44

All groups but the sources add up to about 1.05 ps σ. The plan allows 0.5 ps
for the ring and 0.35 and 0.42 ps for the buffers and the spine.

Sizes
~~~~~

The first cut's two-stage buffer (3 fins into 76) and four-copy tap were about
four and three times the plan's mismatch budget. One device at a time, 10 mV
at ss moved the buffer's delay 0.76 ps through its input NMOS and 0.57 ps
through its output PMOS. Both blocks now use more devices in parallel, each
drawing its own offset, and the buffer has shorter stages.

.. list-table::
   :header-rows: 1

   * - Block
     - Stage
     - Devices a side
     - Fins each, p / n
   * - tsp_phbuf
     - input (the ring's load, unchanged at 3 fins a side)
     - 3
     - 1 / 1
   * - tsp_phbuf
     - second, fanout 3
     - 3
     - 3 / 3
   * - tsp_phbuf
     - third
     - 2
     - 12 / 12
   * - tsp_phbuf
     - output, into one segment
     - 4
     - 10 / 10
   * - tsp_tap
     - input, eight copies
     - 8
     - 3 / 2 and 2 / 2 alternately (20 / 16 in all)
   * - tsp_tap
     - segment driver
     - 8
     - 7 / 5 and 6 / 5 (52 / 40)
   * - tsp_tap
     - lane driver
     - 8
     - 2 / 2 and 2 / 1 (16 / 12)

The buffer has 24 devices (4 before) and the tap 48 (24 before). The spacing
deck holds 106 ring devices, 384 in buffers and 1,536 in taps. The loop deck
and the locked bench's whole-design deck hold the sixteen buffers, 320 devices
more than before, and the 32 taps will add 1,536 devices to the locked bench
when it holds them, where the four-copy tap would have added 768.
tb_tap_mismatch at ss (8 seeds, commit 088fb08's schematics, the same as
b2d351b's) gave 0.36 ps σ a buffer (1.10 before) and 0.29 ps a tap (0.46
before), against the plan's 0.25 and 0.15 ps. The buffer's input stage still
sets most of its spread, because the ring's slow edge makes its switching
point matter, and 3 fins allow no more than three devices a side.

The four-stage buffer loads the ring a little more; the oscillator bench's
figures with it are under Oscillator.

Cost
~~~~

The cost of the spacing bench, as it prints it: ngspice's CPU time and the
counts of ``rusage all`` for every run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tuning and operating point, s
     - Spacing runs
     - Points a run (rejected)
     - Iterations a run
     - Load time a run, s
     - CPU minutes
   * - ss
     - 54 (three ring runs)
     - nominal 43 s, 8 seeds 320 s
     - 1,221 (3) nominal, 847 to 862 (2 to 14) a seed
     - 4,608 nominal, 3,491 to 3,839 a seed
     - 40 nominal, 34 to 40 a seed
     - 6.96
   * - tt
     - 70 (three ring runs)
     - nominal, 61 s
     - 1,430 (139)
     - 5,616
     - 57
     - 2.18
   * - ff
     - 50 (two ring runs)
     - nominal, 79 s
     - 1,783 (321)
     - 7,267
     - 74
     - 2.15

A seed's run at ss takes about 40 s: 850 points at the 1.5 ps step limit,
4.4 Newton iterations a point, and about 90% of the time in the loads of some
2,150 devices. The bench takes about 11 CPU minutes over the three corners, of
which 7.0 at ss against the plan's 8, and the planted fault reruns it at
every corner for about 11 more. The runs use the trapezoidal rule with KLU and a charge
tolerance of 1e-16, as the oscillator bench's ring runs do. Against a 0.5 ps
step limit at ss, every spacing read within 0.006 ps at 1.5 ps and at 1 ps
(seeds 1 and 2 and the design without mismatch), and within 0.031 ps at 2 ps
(seed 1 and the design without mismatch). The 1 ps step took 1,814 points and about 6,200 iterations a run, 60 s
at ss on b2d351b, and seeds run from rest at 1.5 ps took 1,219 to 1,233 points
and 4,559 to 4,755 iterations (7.92 CPU minutes for the bench at ss on
088fb08).

Loop bench
----------

The loop bench (bench/loop.py) gives lock_error_ps and settle_spread_ps from
its settling run (the README's table of results) and agreement_pct for the
model_agreement row. agreement_pct is the worse of two comparisons of the loop
model with transistors, each printed as its own figure:

- agreement_step_pct: the settling run's 50 ps phase step, as the largest
  difference of the two phase-error trajectories over the step. The step moves
  vprop by a few mV, so it checks the proportional path only near vcm.
- agreement_forced_pct: the forced case below, which takes vprop past ±80 mV,
  where the ring's slope against vprop falls to a third.

The bench also prints forced_vprop_low_mv and forced_vprop_high_mv, the
largest excursions of vprop about vcm in the forced case.

Forced case
~~~~~~~~~~~

Calibration forces the proportional pump up for the reference's high half of
every cycle over 256 cycles and then down over 256 more, and the count
difference decides the trim and so K_P. In the forced state vprop swings
between Icp_p·R·a/(1 + a) and Icp_p·R/(1 + a) on one side of vcm, with
a = e^(−Tref/2τ), which a locked loop never reaches. The forced case runs this
state on transistors and compares the ring's added cycles a reference cycle,
up and down, with the model's.

The deck is the oscillator fits' ring, mirror, bias and phase loads, with the
cells replaced by the current that they sink at the lock level of the settling
run (the same operating point as the fits), and tsp_cpprop at a fixed trim code
with its own R and Cr, so the vprop node carries Cr and the ring's gates as in
the loop. up, upb, dn and dnb come from sources through kit inverters, as from
the PFD's output stage. The PFD itself is not in the deck. Each run is:

- the ring started at 0.3 ns and its base frequency counted from 0.8 to
  1.95 ns with vprop at vcm,
- vprop set at 2.0 ns to the model's forced-up state (its offset at the start
  of a cycle), by a conductance that is off outside the 0.15 ns setting,
- two forced-up cycles, each counted from the middle of one low half to the
  middle of the next, where vprop only relaxes,
- a 1 ns gap, vprop set to the model's forced-down state, two forced-down
  cycles and a 1 ns gap.

A cycle's added cycles are the ring's phase over the cycle, read at each end
from a cubic through the four ph0 edges around it, less the base frequency
times Tref. The figure of each direction is its last cycle, which must repeat
the one before within 2%, and the case fails otherwise. From vcm without the
settings, each cycle leaves e^(−Tref/τ) of the distance to the forced state
(0.16 at ff to 0.37 at ss), so the run would need four cycles up and five down
to come within 2% of it. The settings depend only on the R ∥ Cr response with
the pump's measured current and compliance, not on the table that the case
checks. With three cycles a direction (the runs below) the third repeated the
second within 0.4%. With two, the second repeats the first within 1.8% at
code 31 at ss and 1.7% at ff (whole bench on 97dd574), because nbias still
carries the kick of the first forced pulses, so a change that slows that
recovery will stop the case.

vcm is held at the bias's own level by a source in this deck. The bias makes
vcm with a divider of 8 kΩ and 5 pF, into which the pump returns its idle
current during a lone pulse, and the forced pulses move it by several mV over
tens of ns (Design failures, Proportional pump). That drift belongs to the
bias, and a run of a few cycles cannot settle it.

The model side is exactly what calibration_count uses: model/loop.py's
prop_segment with the pump on for the high half and off for the low half, on
a loop built from this bench's own runs at the corner, the way the model bench
writes its parameters:

- F(vprop) at the lock level (loop_prop_16), the model bench's staircase run
  at the same summed current,
- Icp_p of every code (loop_trim, shared with the settling run),
- R and the pump's compliance (loop_prop_sweep, the model bench's pump sweep)
  and Cr from the netlist at the corner's kcap and kwire.

The model runs the same sequence from the same settings. The cases are the
code that the model's calibration search reaches at N = 16 on these runs and
code 31, the top, which takes vprop past ±80 mV at every corner. The figure is
the largest difference of the model's last cycle from the transistors', over
both codes and both directions, as a percentage of the transistors'.

``bench/loop.py --forced-only`` runs the lock state and the forced case alone,
without the settling run. It is a development option and signoff never uses
it.

The forced runs take a 1.5 ps step limit. In development runs of the forced
deck at tt, code 31, it read every cycle within 0.05% (0.001 cycles) of a 1 ps
run in 27% less CPU time, and 2 ps stopped with a time step too small.

Results of the forced case
~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of ``bench/loop.py --corner C --forced-only`` with three forced cycles a
direction at each corner on the code of commit ccf96c5 (the ss run on 45e3030, which differs only in comments), on
schematic transistors, each in its own run folder with other jobs on the
machine. A forced-only run at tt on b377855 read every figure again to the
last digit. The whole bench repeats the same runs after its settling run. Added
cycles are a reference cycle's, transistors against the model, and the
percentage is the model's difference as a share of the transistors'.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - calibrated code at N = 16, Icp_p
     - 16, 55.5 µA
     - 22, 75.6 µA
     - 11, 48.0 µA
   * - vprop about vcm, mV
     - −54.0 to +54.5
     - −79.5 to +80.0
     - −43.9 to +43.3
   * - up: transistors, model
     - +1.4725, +1.4552
     - +1.3966, +1.3908
     - +1.4435, +1.4112
   * - down: transistors, model
     - −1.7296, −1.7408
     - −1.7081, −1.7155
     - −1.7294, −1.7356
   * - worse of the two
     - 1.17%
     - 0.44%
     - 2.24%
   * - code 31, Icp_p
     - 137.3 µA
     - 127.0 µA
     - 156.1 µA
   * - vprop about vcm, mV
     - −130.2 to +132.6
     - −131.1 to +132.0
     - −136.4 to +138.7
   * - up: transistors, model
     - +2.7966, +2.7585
     - +1.9582, +1.9456
     - +3.4317, +3.3840
   * - down: transistors, model
     - −3.6300, −3.5391
     - −2.4825, −2.4162
     - −5.0163, −4.9082
   * - worse of the two
     - 2.50%
     - 2.67%
     - 2.15%
   * - agreement_forced_pct
     - 2.50
     - 2.67
     - 2.24
   * - third cycle against the second, largest change
     - 0.16%
     - 0.29%
     - 0.23%
   * - forced runs: points (rejected), iterations a point
     - 19,023 (13) and 19,036 (17), 4.0
     - 18,979 (1) and 18,980 (1), 3.7
     - 19,133 (45) and 19,129 (41), 4.4 and 4.3
   * - forced case, CPU s (op, pump sweep, staircase, two forced runs)
     - 233 (6, 1, 27, 103, 96)
     - 344 (7, 1, 50, 150, 135)
     - 337 (9, 3, 38, 145, 143)

The model is within 3% of the transistors in every case, past ±130 mV at code
31, so the table and its linear interpolation carry the bend. The difference
of the two directions, which the calibration count takes, agrees within 0.19,
0.05 and 0.82% at the calibrated codes at tt, ss and ff, and within 2.0, 1.8
and 1.8% at code 31. At code 31 the transistors swing further than the model
in both directions, most in the down swing (2.2 to 2.7%). The grid's straight
segments between ±80 and ±160 mV and the ring's gate load on vprop, which the
model's Cr leaves out, may both add to it, and neither was isolated. The case
took 3.9 to 5.7 CPU minutes a corner, about a tenth of the
settling run. Its CPU time varies with the machine's load more than its
counts do: the forced runs at tt took 167 s each in development runs on the
same points and iterations.

The whole bench at tt on commit 45e3030 (``bench/loop.py --corner tt``, its
own run folder, other jobs on the machine) printed the figures together:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - lock_error_ps
     - 2.633
   * - settle_spread_ps
     - 0.436
   * - agreement_step_pct
     - 13.68
   * - agreement_forced_pct
     - 2.50
   * - forced_vprop_low_mv, forced_vprop_high_mv
     - −130.2, +132.6
   * - agreement_pct
     - 13.68
   * - ngspice CPU s, whole bench
     - 2,126
   * - settling run, CPU s, points (rejected)
     - 1,704, 43,181 (7,958)
   * - forced case, CPU s
     - 216

The settling run and the phase step read as in the sign-off of d9e6947, and
the forced case read as its own run above, so agreement_pct is still set by
the phase step at tt.

Solver settings of the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run integrates with Gear and chgtol 1e-16 on the sparse solver,
with a 100 ps step limit between the pacing windows and a breakpoint every
20 ps inside them. Its cost is time points times Newton iterations times about
1,430 devices, and the points gather at a few places in each cycle. In the run
at tt with the earlier 10 ps pacing, the 476 accepted points a cycle fell as
follows:

- 180 in the 200 ps after the rising reference edge (the PFD, the pumps and
  the cells' comparators), at a median step of 0.7 ps,
- 89 around the falling reference edge, which clocks the cells,
- 110 in the pacing window about fb's falling edge and 60 in the part of the
  window before the reference edge,
- 37 in the rest of the cycle, mostly at the 100 ps limit.

ngspice takes the first step after a breakpoint at order one and at a tenth of
the interval to the next breakpoint, and then doubles it, so a window paced
every 10 ps costs about four points every 10 ps whatever the circuit does.
Pacing every 20 ps halves that and still keeps every stride across an fb edge
under 8 ps, below the 10 ps limit with which the run has always passed. The
rejected points are truncation-error rejections: with itl4 at 40 instead of
10, the first 60 ns of the run gave the same counts to the point, so no step
ran out of Newton iterations.

Each setting was run at tt in its own run folder on 2d57443 (schematics of
cca2222), with the lock state, trim and cell sweep of the bench
itself and without the forced case (``tools/loopcost.py``, a development
script that signoff never runs). The reference is a fine run with reltol 3e-4
(against ngspice's 1e-3), a 50 ps step limit and a breakpoint every 5 ps. Its
agreement was taken from its saved run with the bench's own cell sweep,
because the sweep under reltol 3e-4 failed to converge after 506 s. The 10 ps row is
the settling run of the whole bench at tt on 2a1c982, whose deck is the same to
the character apart from its include paths, and its figures are those printed
by the whole bench on 45e3030 with the same counts. CPU times moved by up to
30% with the machine's load (10.9 ms of load time an iteration in the 10 ps
run against 8.3 to 8.6 ms in the others), so the counts are the figures to
compare. Iterations include the operating point.

.. list-table::
   :header-rows: 1

   * - Setting
     - Points (rejected)
     - Iterations, a point
     - Load time, s
     - CPU s
     - lock_error_ps, settle_spread_ps, agreement_step_pct
     - Against the fine run
   * - fine: reltol 3e-4, 50 ps limit, 5 ps pacing
     - 70,174 (11,021)
     - 198,847, 2.83
     - 1,645
     - 1,996
     - 2.700, 0.443, 13.35
     -
   * - 10 ps pacing (the earlier setting)
     - 43,181 (7,958)
     - 129,491, 3.00
     - 1,395
     - 1,704
     - 2.633, 0.436, 13.68
     - −0.067, −0.007, +0.33; within
   * - 20 ps pacing (adopted)
     - 38,887 (8,374)
     - 120,792, 3.11
     - 1,020
     - 1,245
     - 2.632, 0.435, 13.66
     - −0.068, −0.008, +0.31; within

The check allows 0.1 ps on the lock error and the spread and 1 point on
agreement_step_pct. Both rows pass, but the bench's tolerances already put the
lock error 0.067 ps below the fine run, in the same direction as the offsets
that xtrtol 3 and reltol 2e-3 gave (Design failures, Loop decks). A looser
truncation or charge tolerance therefore has about 0.03 ps left, and none was
run to its end here. The largest change of any one cycle's phase error against
the fine run was 0.095 ps with 10 ps pacing and 0.079 ps with 20 ps.

Short runs of the first 60 ns (about a fifth of the run, with the large early
errors) priced the settings below without figures. They are not checked
against the reference.

.. list-table::
   :header-rows: 1

   * - Setting, first 60 ns
     - Points (rejected)
     - Iterations
     - Load time, s
   * - 20 ps pacing
     - 7,497 (1,578)
     - 24,372
     - 186
   * - 20 ps pacing, itl4 40
     - 7,497 (1,578)
     - 24,372
     - 190
   * - 25 ps pacing over −75 to +50 ps
     - 7,108 (1,633)
     - 23,628
     - 167
   * - 20 ps pacing, chgtol 1e-15
     - stopped at 0.63 ns
     -
     -
   * - 20 ps pacing, xtrtol 2
     - 6,137 (1,149)
     - 20,725
     - 147

A window of −75 to +50 ps still holds every fb edge of the run at tt (−46 to
+6 ps from the reference edge), and with 25 ps pacing it took another 5% of
the points and 3% of the iterations out of the first 60 ns. That is too little
to be worth the narrower margin at ss and ff without runs there, so it was not
adopted. chgtol 1e-15 stopped with a time step too small just after the first
falling reference edge. xtrtol 2 took 15% of the iterations out, but it
loosens the truncation check that already sets the lock error's offset, and it
was not run to its end. maxord was not tried. In the ngspice source read here (not checked against
version 45 itself), the transient loop only ever raises the order from one to
two.

The whole bench ran once at ss with 20 ps pacing (``bench/loop.py --corner
ss`` on c6a9d6a, its own run folder, other jobs on the machine). Its figures
hold against the sign-off of d9e6947, whose settling deck at ss is the same
apart from the pacing and the include paths:

.. list-table::
   :header-rows: 1

   * - ss
     - 20 ps pacing, c6a9d6a
     - 10 ps pacing, sign-off of d9e6947
   * - lock_error_ps, settle_spread_ps
     - 3.320, 0.233
     - 3.31, 0.23
   * - agreement_step_pct
     - 9.87
     - 9.9
   * - settling run: points (rejected)
     - 35,716 (7,332)
     - 40,110 (6,897)
   * - settling run: iterations, load time
     - 110,980, 856 s
     - 119,992, 1,779 s
   * - settling run, CPU s
     - 1,039
     - not read
   * - whole bench, ngspice CPU
     - 1,378 s (23.0 minutes)
     - 41.2 minutes

The pacing took 11% of the settling run's points and 7.5% of its iterations
out at ss, and agreement_forced_pct read 2.67 as in the forced case's own run.
Most of the drop in CPU time is the machine's load: the forced runs
took 84 s each here on the same counts that took 135 to 150 s in the forced
case's own runs, and the sign-off's load time was 15.0 ms an iteration
against 7.8 ms here. At equal load the bench would be about 6% cheaper, still
about twice its 20 CPU minutes a corner.

Locked bench
------------

The locked bench (bench/locked.py) runs the whole top level on transistors
(tsp_top: the loop with its eight cells, ring, phase buffers and dividers, and
the spine with its 32 taps and lane loads) for ten reference cycles started in
lock. It gives count_error, sign_ok, spur_dbc, power_loop_buffers_mw,
power_spine_mw and power_mw at every corner, and the power row judges power_mw
at tt. The cell levels and the trim come from the same oscillator and pump runs
as the loop bench's settling run, made by the bench at its corner.

The controller's outputs are static in lock, so the deck defines
tsp_ctrl_cosim itself, port for port as tsp_top calls it, with every output
held at its lock level: the pointer and the cell roles of the band, the trim
code, int_en high, guard and the forced pulses low, locked high. The PFD enable,
preset and restart come through kit inverters from the controller's supply, as
the synthesised logic would drive them. The co-simulated controller itself runs
in the loop bench's settling run, wired as in tsp_top (tests/test_netlist.py
checks both wirings against each other).

It is one transient run. The ring is started at 0.3 ns, a probe pulse on the
reference at 0.5 to 0.7 ns gives the reference driver's delay, and restart is
released at 0.8 ns. The PFD is held disabled (en low) until three quarters of a
period after the first fb edge. Two behavioural integrators in the deck hold
the time of that edge and the driver's delay, and the reference source is a
function of time less the held edge, so its rising edges fall at whole periods
after the first fb edge. The first comparison is therefore the first measured
edge, and no run is made to find the alignment. The reference moves 30 ps late
from cycle 4 and back from cycle 7, and the spur is taken over cycles 0 to 3.
The bench checks the held times against the same edges measured from the
waveforms (within 1 ps) and the ring's frequency before the first comparison
(within 0.25% of 4 GHz), and that the reference's first edge falls within 1 ps
of one period after the first fb edge. Each integrator holds the time at which
its edge has swept half its area, which at tt put the held fb edge 0.37 ps late
and the held driver delay 0.77 ps long (6.91 ps), so the first reference edge
came 0.41 ps early (0.56 ps at ss).

The loop with its phase buffers, the divider's buffer, the dummies and the held
controller's three drivers has its own supply (tsp_top's vdd), and the spine has
vdd_spine. power_mw is the sum of their means over the ten measured cycles. The
bench also counts the rising edges of each phase at the far lane over those
cycles, which must match the ring's within one, so a phase that does not reach
lane 3 fails the run.

The operating point of the whole top level was not found from the preset's
state alone. The phase buffers' outputs, the divider's buffer, the dummies and
every node of the spine are therefore held at the preset's levels (phases 0 to
3 high, 4 to 7 low) as initial conditions, which the transient releases at its
start, 0.3 ns before the ring starts. The run uses the sparse solver, because
KLU stopped this deck at the ring's first edges on the resized phase buffers
and eight-copy taps (Design failures, Locked run).

Solver settings
~~~~~~~~~~~~~~~

The settings were chosen from runs of the locked deck at tt from 0 to 3 ns
(restart at 1.1 ns for C to O, at 0.8 ns for P to S, as in commit ce33dd2), each
priced from ``rusage all``. Points and iterations include the operating point
(about 600 iterations). KLU throughout.

.. list-table::
   :header-rows: 1

   * - Run
     - Method and options
     - Step limit
     - Points (rejected)
     - Points a ns, 2 to 3 ns
     - Iterations a point
     - Load time, s
     - Result
   * - J
     - Gear, chgtol 1e-16 (the bench's earlier settings)
     - 1.5 ps
     - 2,871 (469)
     - 801
     - 3.90
     - 247
     - reached 3 ns
   * - L
     - Gear, chgtol 1e-16, reltol 2e-3
     - 1.5 ps
     - 2,381 (228)
     - 705
     - 3.87
     - 202
     - reached 3 ns
   * - K
     - trapezoidal, chgtol 1e-16
     - 1.5 ps
     - 2,244 (137)
     - 690
     - 3.94
     - 185
     - reached 3 ns
   * - O
     - trapezoidal, chgtol 1e-16, vntol 1e-5
     - 1.5 ps
     - 2,251 (141)
     - 691
     - 3.93
     - 225
     - reached 3 ns
   * - M
     - trapezoidal, chgtol 1e-16, vntol 1e-4
     - 1.5 ps
     - 2,249 (139)
     - 690
     - 3.81
     - 215
     - reached 3 ns
   * - N
     - trapezoidal, chgtol 1e-16, reltol 2e-3
     - 1.5 ps
     - 2,055 (2)
     - 673
     - 3.99
     - 224
     - reached 3 ns
   * - S
     - trapezoidal, default chgtol
     - 1.5 ps
     - 2,053 (4)
     - 666
     - 4.01
     - 220
     - reached 3 ns, chosen
   * - P
     - trapezoidal, chgtol 1e-16, reltol 2e-3
     - 2 ps
     - 553 (38)
     -
     - 4.47
     - 85
     - time step too small at 0.91 ns
   * - Q
     - trapezoidal, chgtol 1e-16, reltol 2e-3, xmu 0.4
     - 2.5 ps
     - 193 (14)
     -
     - 12.6
     - 77
     - time step too small at 0.40 ns
   * - R
     - trapezoidal, chgtol 1e-16, reltol 2e-3, xmu 0.3
     - 3 ps
     - 167 (14)
     -
     - 6.2
     - 20
     - time step too small at 0.40 ns
   * - E
     - Gear, chgtol 1e-14
     - 3 ps
     - 160 (14)
     -
     - 6.2
     - 19
     - time step too small at 0.38 ns
   * - C
     - Gear, chgtol 1e-14, the integrators replaced by fixed sources
     - 5 ps
     - 110 (14)
     -
     - 9.9
     - 17
     - time step too small at 0.40 ns
   * - G
     - Gear, chgtol 1e-14, 1.5 ps breakpoints over 0.28 to 0.65 ns and 1.08 to 1.3 ns
     - 4 ps
     - 1,254 (21)
     -
     - 3.51
     - 177
     - time step too small at 0.72 ns
   * - H
     - trapezoidal, chgtol 1e-14, the same breakpoints
     - 4 ps
     - 1,255 (18)
     -
     - 3.45
     - 169
     - time step too small at 0.78 ns

Every limit above 1.5 ps stopped within the first nanosecond, so the step stays
at 1.5 ps and the settings can only cut rejected points and iterations. The
trapezoidal rule runs at its limit after the restart (1.500 ps mean steps in
S), where Gear's truncation error holds it at 1.25 ps and rejects a sixth of its
points. A looser charge tolerance or reltol removes the trapezoidal rule's
rejected points, and neither vntol nor reltol moves the iterations a point,
which stay near 3.7 in the transient (7,630 in S's 2,053 points). C shows that
the integrators are not what stops the larger steps. The load time a point differs by up to
20% between runs of equal iterations because other jobs shared the machine.
The sparse solver was not tried, because the solver's factor and solve times
are 4% of the analysis (S: 7.7 s and 1.9 s of 241 s). The bench runs S's
settings, and a run that stops tries 1 ps with the same settings and then with
Gear. From cc6ccaa every attempt runs on the sparse solver. The limits above
were found under KLU. On the sparse solver one 3 ps run of the deck of
4b7cb2c at tt stopped at 0.52 ns with a time step too small (215 points with
14 rejected, 20.6 iterations a point), so the step stays at 1.5 ps.

The step check's runs take the bench's deck at tt on eed651e from 0 to
13.1 ns, which holds the first two comparisons, with KLU and itl6 1000
throughout (Check against a fine run). The last column gives the first two
phase errors less those of the fine run R075. The CPU time of a Newton
iteration varied between 11 and 23 ms from run to run with the machine's load,
so the iterations are the measure of cost, and the CPU is given as measured.

.. list-table::
   :header-rows: 1

   * - Run
     - Method and options
     - Step limit
     - Points (rejected)
     - Iterations a point
     - Load time, s
     - CPU, s
     - Off the fine run, ps
   * - R075
     - trapezoidal (``--reference``)
     - 0.75 ps
     - 17,511 (1)
     - 3.28
     - 1,100
     - 1,230
     - the fine run
   * - R050
     - trapezoidal
     - 0.5 ps
     - 26,241 (0)
     - 3.12
     - 755
     - 850
     - −0.07, −0.10
   * - T090
     - trapezoidal
     - 0.9 ps
     - 14,597 (1)
     - 3.43
     - 485
     - 553
     - +0.04, +0.09
   * - T100
     - trapezoidal
     - 1 ps
     - 13,147 (4)
     - 3.53
     - 810
     - 906
     - +0.10, +0.16
   * - B150
     - trapezoidal (the bench's)
     - 1.5 ps
     - 8,821 (15)
     - 4.16
     - 738
     - 826
     - +0.40, +0.55
   * - STATIC
     - trapezoidal, static inputs from ideal sources (the bench from 53d3912)
     - 1.5 ps
     - 8,821 (15)
     - 4.12
     - 362
     - 407
     - +0.40, +0.55
   * - TR1
     - trapezoidal, trtol 1
     - 1.5 ps
     - 8,833 (19)
     - 4.12
     - 661
     - 752
     - +0.36, +0.58
   * - RT4
     - trapezoidal, reltol 1e-4
     - 1.5 ps
     - 8,827 (17)
     - 5.05
     - 671
     - 786
     - +0.40, +0.60
   * - G3
     - Gear, maxord 3, chgtol 1e-16
     - 1.5 ps
     - 12,746 (2,257)
     - 3.91
     - 911
     - 1,016
     - +2.18, +3.45
   * - PACE
     - trapezoidal, a breakpoint every 0.25 ps from 20 ps before to 60 ps after the first fb edge and the first two reference edges
     - 1.5 ps
     - 3,105 (16)
     - 4.54
     - 508
     - 304
     - time step too small at 4.539 ns
   * - RT4L
     - trapezoidal, reltol 1e-4
     - 3 ps
     - 160 (14)
     - 16.7
     - 9
     - 46
     - time step too small at 0.379 ns

Results
~~~~~~~

Bench runs (``bench/locked.py --corner C``), each in its own run folder, with
other jobs on the machine, of 49.75 ns each. The bench on eed651e has the
proportional pump with the exponent trim (trim code 16 at tt, 21 at ss and 11
at ff, where d38964f took 3 at tt), and 53d3912 drives the static inputs from
ideal sources. 98e192a runs the whole top level with the spine and the held
controller, with the phase buffers and taps as they were before their resizing
for the phase spacing row, and the spine's supply rising after the operating
point. cc6ccaa runs the resized phase buffers and eight-copy taps, with the
buffers' outputs and the spine held at the preset's levels for the operating
point, on the sparse solver (3762fc2 differs from it in comments only). The
power columns of these runs give the loop with its buffers and, in brackets,
power_mw with the spine. CPU is ngspice's, as the bench prints it, and the
points count the rejected ones. The load time is ngspice's own clock, which ran ahead of
the CPU time under load, so it is given as a share of the analysis.

.. list-table::
   :header-rows: 1

   * - Corner, commit
     - count_error
     - sign_ok
     - spur_dbc, dBc
     - power_loop_buffers_mw, mW
     - Locked run, CPU s (s a ns)
     - Points (rejected)
     - Iterations a point
     - Device loads, share of the analysis
     - Whole bench, CPU minutes
   * - Limit
     - at most 0
     - at least 1
     - at most −32
     -
     -
     -
     -
     -
     -
   * - tt, d38964f
     - 0
     - 1
     - −85.03
     - 1.452
     - 2,830 (56.9)
     - 33,311 (33)
     - 4.07
     - 90%
     - 49.8
   * - ss, d38964f
     - 0
     - 1
     - −86.51
     -
     - 2,528 (50.8)
     - 33,215 (1)
     - 3.71
     - 90%
     - 45.1
   * - tt, eed651e
     - 0
     - 1
     - −90.84
     - 1.455
     - 1,643 (33.0)
     - 33,339 (42)
     - 4.11
     - 91%
     - 29.7
   * - ff, eed651e
     - 0
     - 1
     - −73.97
     -
     - 3,135 (63.0)
     - 33,493 (90)
     - 4.55
     - 92%
     - 55.1
   * - tt, 53d3912
     - 0
     - 1
     - −90.52
     - 1.455
     - 1,498 (30.1)
     - 33,345 (44)
     - 4.10
     - 91%
     - 26.4
   * - ss, 53d3912
     - 0
     - 1
     - −97.25
     -
     - 1,385 (27.8)
     - 33,215 (1)
     - 3.71
     - 91%
     - 24.9
   * - ff, 53d3912
     - 0
     - 1
     - −74.69
     -
     - 1,636 (32.9)
     - 33,421 (67)
     - 4.46
     - 91%
     - 28.9
   * - tt, 98e192a
     - 0
     - 1
     - −88.34
     - 1.484 (4.424 with the spine)
     - 6,344 (127.5)
     - 34,137 (297)
     - 13.44
     - 94%
     - 107.2
   * - ss, 98e192a
     - 0
     - 1
     - −85.09
     - 1.375 (4.188 with the spine)
     - 2,888 (58.0)
     - 33,256 (14)
     - 6.39
     - 93%
     - 49.5
   * - tt, cc6ccaa
     - 0
     - 1
     - −90.90
     - 1.604 (4.592 with the spine)
     - 3,089 (62.1)
     - 33,220 (4)
     - 4.16
     - 85%
     - 54.7
   * - ss, 3762fc2
     - 0
     - 1
     - −80.66
     - 1.463 (4.318 with the spine)
     - 2,919 (58.7)
     - 33,218 (2)
     - 3.95
     - 85%
     - 51.6

The counts are 16 in every cycle at every corner. The phase errors at tt on
d38964f run from +0.58 ps at the first comparison to +2.37 ps before the step,
−27.31 ps at the late edge and +27.10 ps at the edge that moves back, and at ff
from +0.19 ps to +1.95 ps, −27.69 ps and +25.51 ps. At tt on eed651e they
run from +0.58 ps to +2.16 ps, −27.54 ps and +27.35 ps, and at ss on 53d3912
from +0.78 ps to +3.47 ps, −25.72 ps and +29.37 ps. At ff the ring ran at
4.0002 GHz in the loop, the first fb edge came at 4.544 ns and the first
reference edge 0.44 ps early. The power is the loop with its phase buffers,
over the ten measured cycles at tt.

At tt on cc6ccaa the phase errors run from +0.29 ps to +1.95 ps, −27.75 ps at
the late edge and +26.12 ps at the edge that moves back. The ring ran at
3.9999 GHz in the loop, the first fb edge came at 4.553 ns and the first
reference edge 0.39 ps early. The spine drew 2.988 mW. Every phase reached the
far lane with 160 edges over the measured cycles (159 for phase 6, an edge at
the window's end), as the ring did. On the sparse solver the run took 4.16
Newton iterations a point, against 13.44 under KLU on 98e192a. At ss on
3762fc2 the ring ran at 3.9999 GHz, the first reference edge came 0.55 ps
early, and phase 5 showed 159 far-lane edges against the ring's 160.

The earlier bench took 94.5 CPU minutes at tt (alignment run and a 49.3 ns
long run, on the design of 95e1341). One run without the alignment run, the
trapezoidal rule and the shorter start cut it to 45 to 55 minutes a corner,
still above the 30 minutes that the plan allows on a loaded machine. The
same work costs very different CPU time with the machine's load. The run at tt
on eed651e took 136,941 Newton iterations in 1,643 s (12.0 ms an iteration),
and the one on d38964f 135,542 in 2,830 s (20.9 ms), as did ff (152,484 in
3,135 s). The bench's cost is therefore 25 to 55 CPU minutes a corner for the
same work, and iterations are the measure that carries from run to run. The
ideal static sources of 53d3912 left the iterations at tt unchanged (136,790)
and moved the phase errors by at most 0.05 ps and the spur by 0.3 dB. At ff
they moved the phase errors by up to 0.23 ps in both directions (149,089
iterations against 152,484), with the ring's period over the first cycle
unchanged (249.990 ps), so the 1.5 ps run's phase errors scatter by about
0.2 ps when its time points move.

Check against a fine run
~~~~~~~~~~~~~~~~~~~~~~~~

The check compares the bench's settings with one fine run at tt (the
trapezoidal rule at 0.75 ps, ``--reference``): the same count, phase errors
within 0.1 ps and the spur within 1 dB. The short runs below take the bench's
deck at tt on eed651e to 13.1 ns, which holds the first two comparisons, each
with one setting changed (the Step check table under Solver settings).

The bench's 1.5 ps run (B150) is 0.40 and 0.55 ps off the fine run (R075) at
the first two comparisons. We split the difference into its parts.

.. list-table::
   :header-rows: 1

   * - Part, B150 less R075
     - First comparison, ps
     - Second comparison, ps
   * - fb edge less the first fb edge less whole periods (the ring's drift)
     - +0.361
     - +0.509
   * - reference edge less the first fb edge less whole periods (the held edges)
     - −0.041
     - −0.044
   * - phase error
     - +0.401
     - +0.553
   * - phase error with cubic instead of linear interpolation at the crossings
     - +0.395
     - +0.543

Nearly all of it is a drift that grows cycle by cycle. The ring runs 79 ppm
slow at 1.5 ps (250.0145 against 249.9948 ps a period over the first cycle),
which is 0.36 ps over the sixteen periods before the first comparison, while
the PFD is still disabled. It is the trapezoidal rule's truncation error on the
ring's own edges, and it goes with the square of the step. At 1 ps (T100) the
drift is 0.078 and 0.137 ps, about a quarter of the 1.5 ps figures, where h² −
0.75² gives a ratio of 3.9. The held edges (the integrators' half-area rule and
the reference source that follows them) differ by a steady 0.04 ps, and the
interpolation at the crossings moves the errors by 0.01 ps at most. A ring 79
ppm slow is 0.32 MHz off, which would hold about 1.6 ps of phase error (5 ps a
MHz) until the integral path takes it out. The level search that sets the cells
stops within 0.25 MHz of 4.0 GHz, so the run starts in lock only to that.

Because the error is the ring's truncation error and the limit cannot grow,
only a smaller step removes it. A tighter reltol or trtol did not change the
steps or the drift, because the trapezoidal rule's truncation estimate still
allows more than 1.5 ps, and reltol 1e-4 added 22% iterations. Gear with maxord
3 ran exactly as Gear of order 2, because ngspice raises the order from 1 to 2
only, and Gear's damping slows the ring by 0.05%. Breakpoints every 0.25 ps
around the first fb edge and the reference edges stopped with a time step too
small at the third of them, and could not reach the drift, which builds up
between the edges. Static inputs from ideal sources change neither the steps
nor the errors (STATIC, 36,348 iterations against B150's 36,654).

Taking the difference as c·(h² − 0.75²), c is 0.24 and 0.33 ps/ps² at the two
comparisons, so a step meets 0.1 ps against the fine run only below about 0.93
ps. T090 at 0.9 ps is 0.04 and 0.09 ps off, inside the check over these two
comparisons, for 37% more iterations than the bench's 1.5 ps. R050 at 0.5 ps
lies 0.07 and 0.10 ps below the fine run, as the fit predicts (0.074 and 0.102
ps), so the fine run is itself at the edge of the check against a finer one,
and against R050 T090 is 0.11 and 0.19 ps off. The fit puts the fine run 0.13
and 0.18 ps from the limit of a vanishing step.

Over the whole run the difference grows to 1.8 times its value at the second
comparison (below), so c reaches about 0.59 ps/ps² by the last edge. Within 0.1
ps of the 0.75 ps run over all ten cycles would then take about 0.85 ps, and
within 0.1 ps of a converged run about 0.4 ps, about 1.5 and 2.7 times the
iterations of the bench's 1.5 ps. These are extrapolations from the h² fit,
which held at the first two comparisons for 0.5 to 1.5 ps. Neither step was run
over the whole bench.

The whole bench with the fine settings at tt on eed651e (``--reference``,
66,378 points with 1 rejected, 3.25 iterations a point, 215,634 iterations,
2,841 s of CPU for the locked run) against the bench's own run on the same
commit gave the same count in every cycle, the same sign of the correction
and the power within 0.02%. The phase errors of the 1.5 ps run are 0.40 to
1.00 ps off, growing over the ten cycles as the slow ring predicts.

.. list-table::
   :header-rows: 1

   * - Reference edge
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - 1.5 ps less 0.75 ps, ps
     - +0.40
     - +0.55
     - +0.63
     - +0.57
     - +0.52
     - +0.52
     - +0.62
     - +0.59
     - +0.68
     - +0.83
     - +1.00

The spur was −90.84 dBc at 1.5 ps and −76.93 dBc at 0.75 ps, so it misses
its 1 dB as well. Both are periodic deviations of the VCO edges of 2 and
11 fs, against the 0.4 ps or more that the step itself moves the edges by.
At this level a 1 dB comparison tests the integration rather than the loop.
Both are more than 44 dB inside the −32 dBc limit.

Cost and devices
~~~~~~~~~~~~~~~~

The run's cost is points times iterations times devices. About 90% of the
analysis is BSIM-CMG loads (92% at ff), every transistor is evaluated at every
iteration. A load of the whole deck took 10.8 ms on a quiet machine (tt on
eed651e, 1,480 s over 136,941 iterations), about 4.8 µs a transistor, and
about twice that on a loaded one. The deck holds
2,240 transistors on eed651e, counted from the netlists that it includes, and
2,154 from 53d3912, whose static inputs come from ideal sources.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Transistors
   * - Storage cells, held
     - 6
     - 1,008
   * - Storage cells, active pair
     - 2
     - 336
   * - Ring
     - 1
     - 106
   * - Phase buffers (eight outputs, the divider's buffer, seven dummies)
     - 16
     - 64
   * - Dummy loads and the cells' clock inverter
     - 8
     - 16
   * - Dividers (tsp_div2 19, tsp_divm 114)
     - 2
     - 133
   * - Proportional pump (the integral pumps are inside the cells)
     - 1
     - 104
   * - PFD
     - 1
     - 166
   * - Bias
     - 1
     - 14
   * - Mirror
     - 1
     - 7
   * - First spine taps, the outputs' load
     - 8
     - 192
   * - Deck drivers (kit inverters for the reference, enable, restart, preset and 43 static inputs)
     - 47
     - 94
   * - Total
     -
     - 2,240

The cells are 60% of the deck and the six held cells 45%. A held cell in lock
only has to hold its level and give its share of the ring's current. The rest
of it is there so that it can be released, or it decides every cycle for a
controller that does not read it. The 168 transistors of a cell by function:

.. list-table::
   :header-rows: 1

   * - Function
     - Transistors
     - In a held cell in lock
   * - Two clocked comparators (vc against vu and vd), each with its latch, set-reset latch and buffer, and their clock inverter
     - 54
     - decide every cycle, and the controller reads them only at the active pair (cmp_hi and cmp_lo at pointer and pointer − 1)
   * - Balance loop with its mode switches
     - 26
     - balances the pump at the hold level, so that a released cell starts there
   * - Transconductor with its knee replicas
     - 18
     - gives the cell's current, needed
   * - Up and down gating
     - 18
     - holds the pump off
   * - Strong set to either rail
     - 16
     - off
   * - Keepers and their switches
     - 16
     - off
   * - Weak holds to vh and vl
     - 10
     - one of them holds vc, needed
   * - Integral pump (source, sink and their switches)
     - 10
     - off

We estimate what leaner arrangements would save from the load share, with the
load time taken as proportional to the transistor count. Each 100 transistors
are 4.5% of the deck, so about 1.9 CPU minutes a corner at tt on a loaded
machine (the 47.2 minutes of the locked run on d38964f, 90% loads, 20.9 ms an
iteration). On a quiet machine every figure is about 0.57 of these. These are estimates from the counts,
not runs of a changed cell.

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Transistors saved
     - Locked run at tt, CPU minutes
     - Whole bench at tt, CPU minutes
   * - As built (run on d38964f)
     - 0
     - 47.2
     - 49.8
   * - Static inputs from ideal sources, as the bench has them from 53d3912 (STATIC)
     - 86
     - 45.6
     - 48.2
   * - Shared comparators: two comparator pairs on an odd and an even bus, each cell switched on by one transmission gate from its own active signal
     - about 300 (432 less 108, less about 24 for the gates)
     - 41.5
     - 44.1
   * - Shared comparators and one balance loop for the pair
     - about 450
     - 38.7
     - 41.3
   * - Held cells cut to their transconductor and holds (28 each), a bound for any leaner held cell
     - 840
     - 31.3
     - 33.9
   * - No held cells at all (a lower bound)
     - 1,008
     - 28.1
     - 30.7

The active pair is always one odd and one even cell, which is why two buses
serve it. The shared comparators would put a transmission gate's leakage and
charge injection on every vc and the comparators' kickback on the bus. Those
are design questions for the cell, and no such cell was built or run.

Even a bench without any held cell would cost about 31 CPU minutes a corner at
a 1.5 ps step on a loaded machine. The step check needs about 0.85 ps over ten
cycles against the fine run (Check against a fine run), about 1.5 times the
iterations of 1.5 ps, or about 200,000 at tt, 40 CPU minutes on a quiet machine
and 70 on a loaded one. Devices therefore cannot bring the bench to 30 minutes
by themselves. The remaining levers are the run's 49.75 ns (4.6 ns of start and
alignment, ten cycles, 0.7 ns of margin on the first fb edge) and the
iterations a point, which fall from 4.2 at 1.5 ps to 3.1 at 0.5 ps.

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
for speed. Its highest band top (5.62 GHz) is above that at ss (5.05 GHz),
because the currents run higher with kres at 0.85, and its PFD reset pulse is
shorter (41.7 ps against 47.7 ps).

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
7a05854 (the wider bands and the mirror's own base reference), with the other
benches of that design's checks on the machine. It took 19.8 CPU minutes at
ss_cold and 19.6 at ff_hot. tb_cell_gm's operating point fails at ss_cold
(``Transient op failed``, trouble at nint), as it does with the cell of
473dc31 before this design, so the cell's three block figures are missing
there and the run ends with an error.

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
   * - bias and mirror start-up, ns (tb_bias_startup)
     - at most 200
     - 88.5, met
     - 121.7, met
   * - up and down at code 0 / code 31, µA (tb_cpprop_dc)
     - at most 26 / at least 120
     - 20.46 / 129.6, met
     - 23.11 / 140.0, met
   * - iout at vc = VDD, µA (tb_cell_gm)
     - 7.7 to 14.4
     - not run (operating point)
     - 10.36, met
   * - least step of iout, pA (tb_cell_gm)
     - above −1
     - not run
     - 3.3, met
   * - band overlap from iout alone, % (tb_cell_gm)
     - at least 25
     - not run
     - 31.1, met
   * - highest input divided, GHz (tb_div_div2)
     - 10% above the ring's top at the crossing
     - at least 18 against 7.09, met
     - at least 18 against 6.48, met
   * - count errors after a restart (tb_div_restart)
     - none
     - 0, met
     - 0, met
   * - settling of vbp and vbn to 1%, ps (tb_mirror_step)
     - at most 2000
     - 110.5, met
     - 143.9, met
   * - PFD reset pulse, static offset, ps (tb_pfd_transfer)
     - 30 to 50, within ±1
     - 41.7 met, −1.13 missed
     - 39.6 met, −1.41 missed
   * - lesser gain at ±2 ps (tb_pfd_transfer)
     - at least 0.5
     - 1.33, met
     - 1.22, met
   * - frequency after release from the latched state, GHz (tb_ring_start)
     - oscillates
     - 6.53, met
     - 5.76, met
   * - buffer delay into a tap from a 35 ps ramp, ps (tb_phbuf_load)
     - outside the loop
     - 32.2
     - 26.1
   * - slowest tap delay, lane to lane, ps (tb_tap_spine)
     - outside the loop
     - 28.7
     - 27.0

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
     - 2.52
     - 2.13
   * - range_high, highest band top, GHz
     - at least 4.5
     - 5.62
     - 5.09
   * - band_overlap, least adjacent overlap, %
     - at least 25
     - 36.5
     - 31.3
   * - divider_margin, above the ring's top, %
     - at least 10
     - ≥ 100
     - ≥ 100
   * - cell_charge, tuning cell's net charge a cycle, aC
     - at most 20
     - 38.8 (missed)
     - 13.8
   * - cell_release, first pulse after a hold is dropped, %
     - at least 99
     - 100.7
     - 100.6
   * - cell_park, frequency moved by a parked cell, MHz
     - at most 0.2
     - 0.0030
     - 0.276 (missed)
   * - cell_pump, settled pump current, µA
     - at least 11
     - 12.92
     - 11.98

The divider margin is a lower bound, because every code divided correctly at
both tested frequencies. At ss_cold the tuning cell's charge is −38.8 aC a
cycle with L at mid level (16.9 at 0.3 and −26.2 at 0.7 of VDD), as on the
cell of 0a37904 (−39.0 aC), so the steering gates' overdrive with a slow, cold
threshold at 0.665 V stays its likely cause. At ff_hot a parked cell at VDD
moves the ring 0.276 MHz against its latched level (0.160 MHz on 0a37904's
cell), because the cells' output is 1.375 times larger and the top flat zone
leans a little at hot fast corners. The PFD's offset misses at both
crossings, as before. These misses stand in signoff/pending as
crossing_misses.

Margins with doubled wire loads
-------------------------------

Nothing analog is drawn on ASAP7, so doubled wire loads stand in for layout.
With kwire = 2 every estimated wire capacitance doubles: the 0.15 fF on every
local net and the wire capacitors of the spine and its taps. The table gives
each row's figure and, in brackets, its margin to the limit in the row's unit,
at kwire 1 beside kwire 2 at each design corner. A negative margin is a miss,
and a bound (≥ or ≤) comes from a search or a run that ended first. The limits
are the specification's, or the project's own where marked.

- The kwire 1 columns are the sign-off of 3a9c3cb (the README's table of
  results), as the benches printed their figures in that run, collected into
  doc/wire1.csv by ``tools/wire2.py baseline``.
- The kwire 2 columns are one ``make -j3 wire2``, which runs the oscillator,
  cell, loop and model benches at tt_w2, ss_w2 and ff_w2 into build/work/wire2
  and collects their figures, exits and CPU time into doc/wire2.csv. These
  corners are the design corners with kwire = 2 in their headers
  (build/corners/tt_w2.inc and so on). The commits named above the table add
  only these headers, the runner, the table and their tests to 4e08ef2, so the
  design is that of 4e08ef2. Its phase buffers and taps are those of 4e08ef2,
  before any resizing for the phase spacing row.
- The loop and model benches take their parameters from block runs at the
  same corner, so at kwire 2 the loop's figures come from the gains measured
  with doubled wire loads.
- The logic and reset benches simulate RTL, which has no wires, and were not
  run again. The locked bench was not run at kwire 2, and the spine's lane
  testbench was not run again (its 4.47 mW at kwire 2 is from 74e1a60, Spine).

Every figure is from schematic transistors, or from the model on parameters
measured on them, as in the README's table. The CPU time is that of each
bench's process with its ngspice runs, as tools/wire2.py measures it. The table
and the cost table below it are generated by tools/margins.py (``make
margins``) from doc/wire1.csv and doc/wire2.csv, and are not edited by hand.

.. Table generated by tools/margins.py (make margins) from doc/wire1.csv and doc/wire2.csv.

kwire 1: 3a9c3cb (2026-12-21). kwire 2: 3506e8d (2026-12-22), 49d5395 (2026-12-22), ee22c76 (2026-12-22).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, kwire 1
     - tt, kwire 2
     - ss, kwire 1
     - ss, kwire 2
     - ff, kwire 1
     - ff, kwire 2
   * - range_low, lowest band bottom
     - at most 3 GHz
     - 2.64 (0.359)
     - 2.15 (0.846)
     - 2.84 (0.160)
     - 2.27 (0.729)
     - 2.69 (0.311)
     - 2.24 (0.756)
   * - range_high, highest band top
     - at least 4.5 GHz
     - 4.93 (0.435)
     - 4.01 (−0.487, missed)
     - 4.70 (0.200)
     - 3.73 (−0.770, missed)
     - 5.30 (0.803)
     - 4.43 (−0.0741, missed)
   * - band_overlap
     - at least 25 %
     - 30.4 (5.44)
     - 30.5 (5.48)
     - 29.9 (4.87)
     - 30.0 (4.95)
     - 30.3 (5.27)
     - 30.3 (5.29)
   * - divider_margin
     - at least 10 %
     - ≥ 100 (≥ 90.0)
     - ≥ 100 (≥ 90.0)
     - ≥ 100 (≥ 90.0)
     - ≥ 100 (≥ 90.0)
     - ≥ 100 (≥ 90.0)
     - ≥ 100 (≥ 90.0)
   * - lock_typical (tt) and lock_every_corner
     - at most 5 ps
     - 2.64 (2.37)
     - 3.19 (1.81)
     - 3.71 (1.29)
     - loop bench failed
     - 1.72 (3.28)
     - 1.72 (3.28)
   * - settle_spread (project's own)
     - at most 1 ps
     - 0.435 (0.565)
     - 0.341 (0.659)
     - 0.273 (0.727)
     - loop bench failed
     - 0.0110 (0.989)
     - 0.400 (0.600)
   * - model_agreement
     - at most 20 %
     - 13.7 (6.32)
     - 4.09 (15.9)
     - 9.91 (10.1)
     - loop bench failed
     - 9.63 (10.4)
     - 2.48 (17.5)
   * - bandwidth, lowest to highest
     - 8 to 16 MHz
     - 10.6 to 11.8 (2.56)
     - model bench failed
     - 11.2 to 12.9 (3.06)
     - model bench failed
     - 9.77 to 11.8 (1.77)
     - model bench failed
   * - peaking
     - at most 2 dB
     - 1.11 (0.889)
     - model bench failed
     - 0.774 (1.23)
     - model bench failed
     - 1.55 (0.450)
     - model bench failed
   * - relock
     - at most 400 ns
     - 264 (136)
     - model bench failed
     - 296 (104)
     - model bench failed
     - 260 (140)
     - model bench failed
   * - cold_lock
     - at most 2000 ns
     - 3052 (−1052, missed)
     - model bench failed
     - 4924 (−2924, missed)
     - model bench failed
     - ≥ 10320 (≤ −8320, missed)
     - model bench failed
   * - move_hit
     - at most 25 ps
     - 0.0582 (24.9)
     - model bench failed
     - 1.35 (23.6)
     - model bench failed
     - 0.0518 (24.9)
     - model bench failed
   * - cal_failures (project's own)
     - at most 0 cases
     - 0 (0)
     - model bench failed
     - 0 (0)
     - model bench failed
     - 0 (0)
     - model bench failed
   * - jitter, estimate
     - at most 4 ps
     -
     -
     - 14.4 (−10.4, missed)
     - model bench failed
     -
     -
   * - cell_charge (project's own)
     - at most 20 aC
     - 14.2 (5.83)
     - 20.2 (−0.210, missed)
     - 19.4 (0.640)
     - 28.7 (−8.66, missed)
     - 8.23 (11.8)
     - 12.3 (7.73)
   * - cell_release (project's own)
     - at least 99 %
     - 101.1 (2.10)
     - 101.1 (2.10)
     - 100.6 (1.60)
     - 100.5 (1.50)
     - 101.6 (2.60)
     - 101.7 (2.70)
   * - cell_park (project's own)
     - at most 0.2 MHz
     - 0.00711 (0.193)
     - 0.00578 (0.194)
     - 0.0820 (0.118)
     - 0.0653 (0.135)
     - 0.00278 (0.197)
     - 0.00231 (0.198)
   * - cell_pump (project's own)
     - at least 11 µA
     - 12.8 (1.83)
     - 12.8 (1.83)
     - 11.1 (0.110)
     - 11.0 (0.0400)
     - 14.8 (3.79)
     - 14.8 (3.79)
   * - reference_spur (locked bench outside CI, 53d3912)
     - at most −32 dBc
     - −90.5 (58.5)
     - not run at kwire 2
     - −97.3 (65.3)
     - not run at kwire 2
     - −74.7 (42.7)
     - not run at kwire 2
   * - phase_spacing (no spacing bench yet)
     - at most 3 ps
     -
     -
     - no figure
     - not run at kwire 2
     -
     -
   * - power (loop and buffers from the locked bench, 53d3912, spine from tb_spine_lanes, 74e1a60)
     - at most 30 mW
     - about 4.4 (25.6)
     - not run at kwire 2 (spine alone 4.47)
     -
     -
     -
     -

* loop at ss exited 1: loop: no band holds 4.00 GHz (band 7 spans 3.4930 to 3.7294 GHz)
* model at ff exited 1: model: the ring's table does not reach 4.500 GHz
* model at ss exited 1: model: the ring's table does not reach 4.000 GHz
* model at tt exited 1: model: the ring's table does not reach 4.500 GHz

CPU minutes at kwire 2 (99 in all):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - osc
     - 5.4
     - 4.5
     - 4.5
   * - cell
     - 3.9
     - 3.4
     - 4.4
   * - loop
     - 27.2
     - 1.4
     - 31.9
   * - model
     - 4.3
     - 3.7
     - 4.7

.. End of the generated table.

The runs took 99 CPU minutes, against 127 for the same benches in the
sign-off of dc0d2ed (the README's cost table), because the loop bench at ss
and the model bench at every corner stopped early. The loop's
settling run at kwire 2 cost about what it costs at kwire 1 (``rusage all``):
40,284 points with 8,632 rejected, 120,987 iterations and 1,223 s of CPU at tt,
and 43,593 points with 9,763 rejected, 133,420 iterations and 1,348 s at ff,
against 38,898 (8,368) points and 1,467 s at tt and 41,806 (9,037) points and
1,529 s at ff in the sign-off of 3a9c3cb, with other jobs on the machine in
both runs. Device loads took 82% of the settling run's analysis time at tt
and at ff (1,010 of 1,226 s and 1,111 of 1,350 s).

Doubled wire loads slow the ring by 16 to 21% at the same cell current. The
model bench's ring runs at the cells' lowest and highest current (vprop at vcm)
gave 0.815 and 0.813 of the kwire 1 frequency at tt, 0.800 and 0.793 at ss and
0.834 and 0.835 at ff. At tt this puts the wire at about 0.3 of the devices'
own load on the ring's nets at kwire 1, so kwire 2 runs the ring at about 0.62
of a ring without wire load, within the 0.45 to 0.8 at which an extracted ring
runs. Most of the fall comes from the phase buffers' wire on the phase nets
(design failure notes, Doubled wire loads). Every band edge moves by the same
factor, so the overlap holds and both ends fall:

- The highest band top falls below 4.5 GHz at every corner (4.01, 3.73 and
  4.43 GHz), and range_high misses.
- The loop bench at ss finds no band that holds 4.0 GHz (band 7 spans 3.49 to
  3.73 GHz with the cells between vd and vu), so it has no figures there. At
  tt the loop locks in band 7 with L at 0.652 V, the top band's upper half.
- The model bench stops at every corner, because the ring with every cell at
  its highest current and vprop at vcm does not reach the frequency of N = 18
  (4.07 GHz at tt, 4.49 GHz at ff) or, at ss, of N = 16 (3.78 GHz). None of the
  model rows has a kwire 2 figure.
- Kp falls with the ring's frequency, and Kt moves with the band that holds
  4.0 GHz. At tt the loop bench measured Kp of 7.22 GHz/V at the lock point
  against 9.80 at kwire 1 and Kt of 0.987 GHz/V against 1.366, and the trim
  rose from code 16 to 20 to hold K_P, so K_I is about 28% lower. At ff Kp was
  9.64 GHz/V against 12.88, and Kt 1.066 GHz/V against 0.657, because the lock
  point moved from band 4 to band 6. These are the loop bench's figures, and
  the model's rows were not computed from them.

The tuning cell's net charge (cell_charge) grows 1.4 to 1.6 times with L at
0.3 and 0.5 of VDD and moves by less than 2 aC at 0.7 (20.2, −12.8 and −1.1 aC
at tt, 28.7, −25.1 and −16.3 aC at ss), and misses the project's own 20 aC at
tt and ss. The lock error at tt rises from 2.64 to 3.19 ps, with L at 0.652 V,
above the levels that the cell bench measures. The causes and the changes that
the design would need are in the design failure notes (Doubled wire loads).

Area
----

The area is an estimate from the schematics' devices, not from a layout. The
rules named below are from the ASAP7 PDK Design Rule Manual (release 1p7, tables
3.3.1 to 3.5.1 and 3.12.1), and the cell height is that of the kit's 7.5-track
library, 7.5 tracks of 36 nm (M1.W.1 plus M1.S.1).

A device of n fins and length l is drawn as fingers of at most 8 fins, each
finger a series stack of l/20 nm gates, because the kit draws only 20 nm gates
(GATE.W.1). The fingers share diffusion. A device takes (fins in a finger + 2)
fin pitches of 27 nm by (fingers × series gates + 2) gate pitches of 54 nm. The
2 extra fins hold the vertical active spacing (ACTIVE.S.1 and ACTIVE.FIN.EX.1)
and the 2 extra gates the diffusion break (ACTIVE.S.2A, 92 nm), so a full finger
with its edge is one cell height (270 nm). The drawn area is multiplied by 2 for
wells, taps, guard rings and local wiring. The rule gives 0.087 µm² for the
kit's INVx1, against 0.044 µm² for its library cell, which leaves room for the
wider spacing of analog devices.

The kit has no resistor or capacitor device, so the passives are assumed: a
resistor layer of 500 Ω per square drawn 100 nm wide on a 200 nm pitch, and MOM
capacitors of 2 fF/µm² over the lower metals. Each is taken at its typical value
(kres and kcap of 1). MOS capacitors would be denser, but the storage capacitors
swing from rail to rail, where a MOS capacitor's value does not hold. Capacitors
are 97% of the total, so the total scales almost inversely with the assumed
density.

The estimated wire loads and the spine's RC segments are wire, not devices, and
the spine's routing over its 150 µm segments is not counted. The synthesised
logic (tsp_ctrl) is not included.

The tables are generated by tools/area.py (``make area``) from the netlists of
the schematics of commit 7a05854. Areas are in µm², and each block includes the
kit cells that it calls.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Fins
     - Transistors
     - Resistors
     - Capacitors
     - Total
   * - INVx1_ASAP7_75t_L
     - 2
     - 6
     - 0.09
     - 0.00
     - 0.00
     - 0.09
   * - tsp_bias
     - 18
     - 109
     - 5.22
     - 43.18
     - 4300.00
     - 4348.40
   * - tsp_cell
     - 191
     - 426
     - 22.94
     - 140.00
     - 4451.50
     - 4614.44
   * - tsp_cpprop
     - 104
     - 2144
     - 21.77
     - 0.06
     - 2000.00
     - 2021.83
   * - tsp_div2
     - 19
     - 60
     - 0.86
     - 0.00
     - 0.00
     - 0.86
   * - tsp_divm
     - 114
     - 253
     - 4.21
     - 0.00
     - 0.00
     - 4.21
   * - tsp_mirror
     - 11
     - 141
     - 2.30
     - 1.04
     - 500.00
     - 503.34
   * - tsp_pfd
     - 166
     - 412
     - 6.95
     - 6.92
     - 2.50
     - 16.37
   * - tsp_phbuf
     - 24
     - 152
     - 1.82
     - 0.00
     - 0.00
     - 1.82
   * - tsp_ring
     - 106
     - 330
     - 5.63
     - 0.00
     - 0.00
     - 5.63
   * - tsp_tap
     - 48
     - 156
     - 2.20
     - 0.00
     - 0.00
     - 2.20

The design places each block as often as the loop deck (tsp_loop) instantiates
it, which gives eight storage cells, sixteen phase buffers (eight phases, the
divider's and seven dummies) and the kit inverters between them, and adds the
spine's 32 taps (eight phases to four lanes), which the loop deck does not
carry.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Area each
     - Area
   * - INVx1_ASAP7_75t_L
     - 8
     - 0.09
     - 0.7
   * - tsp_bias
     - 1
     - 4348.40
     - 4348.4
   * - tsp_cell
     - 8
     - 4614.44
     - 36915.5
   * - tsp_cpprop
     - 1
     - 2021.83
     - 2021.8
   * - tsp_div2
     - 1
     - 0.86
     - 0.9
   * - tsp_divm
     - 1
     - 4.21
     - 4.2
   * - tsp_mirror
     - 1
     - 503.34
     - 503.3
   * - tsp_pfd
     - 1
     - 16.37
     - 16.4
   * - tsp_phbuf
     - 16
     - 1.82
     - 29.1
   * - tsp_ring
     - 1
     - 5.63
     - 5.6
   * - tsp_tap
     - 32
     - 2.20
     - 70.5
   * - design
     -
     -
     - 43916.5

The whole design is 43917 µm² (0.0439 mm²).
