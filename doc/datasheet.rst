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
At the fast, hot, low-supply crossing nint is 30% above its aim.

Proportional pump (tsp_cpprop)
------------------------------

.. list-table::
   :header-rows: 1

   * - Figure (tb_cpprop_dc, tb_cpprop_pulse)
     - tt
     - ss
     - ff
   * - up current at codes 0 / 10 / 31, µA
     - 41.3 / 80.9 / 162.9
     - 41.4 / 80.5 / 160.4
     - 42.1 / 82.5 / 166.6
   * - worst compliance error over vcm ± 0.16 V, %
     - 4.6
     - 5.7
     - 4.6
   * - up/down mismatch at vprop = vcm, %
     - 0.26
     - 0.37
     - 0.08
   * - net charge of a 40 ps overlap at code 10, as ps of up current
     - 0.04
     - 0.28
     - −0.21

Mismatch reaches 7% at the ends of the ±0.16 V range.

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

The cell figures below are from the testbenches named, run at each corner on
the netlist of the pump with transmission-gate steering (20 December 2026),
and from the cell bench of the sign-off configuration (bench/cell.py: PFD,
pumps, bias, mirror and four cells, ref and fb edges coincident), run at each
corner outside signoff on the same netlist; the sign-off of 4c6ea75 printed the
same cell-bench figures.

.. list-table::
   :header-rows: 1

   * - Figure (testbench or bench)
     - tt
     - ss
     - ff
   * - net charge a cycle of equal 35 ps up and down pulses at vc = 0.2 / 0.35 /
       0.5 V, aC (tb_cell_pulse)
     - 9.5 / −12.4 / −1.5
     - 18.0 / −14.4 / −8.2
     - 9.5 / −7.4 / −4.6
   * - net charge of the tuning cell a cycle at zero phase error, L at 0.3 /
       0.5 / 0.7 of VDD, aC (cell bench)
     - 8.3 / −9.1 / −3.1
     - 13.7 / −16.7 / −9.6
     - 4.0 / −6.9 / −1.9
   * - first pulse after release against a settled cell, % (cell bench)
     - 103.9
     - 101.7
     - 102.6
   * - settled pump current at 0.5 VDD, lesser of up and down, µA (cell bench)
     - 10.6
     - 9.5
     - 12.1
   * - step of a 1 ns up / down pulse at 0.35 V, mV (tb_cell_pump)
     - 5.48 / 5.29
     - 4.50 / 4.45
     - 6.71 / 6.34
   * - step of a 49 ps up / down pulse at 0.35 V, mV (tb_cell_pump)
     - 0.248 / 0.257
     - 0.196 / 0.207
     - 0.313 / 0.317
   * - keeper current at mid-swing, toward VDD / ground, nA (tb_cell_pump)
     - 5.0 / 5.0
     - 3.9 / 4.3
     - 6.5 / 5.9
   * - idle leak, worst over vc, mV in 5 µs (tb_cell_pump)
     - 0.21
     - 2.20
     - 0.32
   * - supply current, active / held, µA (tb_cell_pump)
     - 11.9 / 15.6
     - 12.7 / 15.7
     - 12.0 / 15.9
   * - resting level of a held cell, below VDD / above ground, mV (loop bench)
     - 3.2 / 1.8
     - 27 / 13
     - 1.2 / 0.8
   * - iout at vc = VDD, isum at 0.4 V, µA (tb_cell_gm)
     - 19.8
     - 15.1
     - 25.7
   * - frequency moved by a parked cell over its last 125 mV, MHz (cell bench)
     - 254
     - 221
     - 265
   * - cell band overlap from iout alone, % (tb_cell_gm)
     - 36.9
     - 36.3
     - 38.0
   * - weak hold, distance from VDD after 5 µs from 60 mV, mV (tb_cell_hold)
     - 9.3
     - 29.2
     - 4.3
   * - strong switch to within 10 mV of the rail, up / down, ns (tb_cell_hold)
     - 10.6 / 11.0
     - 18.1 / 17.2
     - 6.7 / 7.3
   * - comparator trip against vd / vu, mV (tb_cell_cmp)
     - 0.98 / 0.21
     - 1.77 / 0.55
     - 0.19 / not reached
   * - clk to cmp_lo / cmp_hi, ps (tb_cell_cmp)
     - 62 / 52
     - 84 / 69
     - 49 / not reached

The pump's current can't be read from a DC sweep any more, because the balance
loop holds the source only while the idle path carries it. A 1 ns pulse shows
3% more up than down charge at tt and 6% at ff, as the loop starts to answer
within the pulse. The idle leak and the held cells' resting levels at ss come
from the open transmission gates of the pump at 100 °C (about 20 nA against the
weak hold's 1.2 MΩ·kres), and a held cell that rests 27 mV below VDD still runs
the ring slower than one at VDD, because its current is not flat near VDD. The comparator
testbench stopped at 222 ns at tt and 274 ns at ff with a time step too small,
after the trips that it measures at tt and before the cmp_hi trip at ff. The
comparator offset is an estimate (about 15 mV σ), not a seeded run.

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
