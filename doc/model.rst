Loop model
==========

The loop model (model/) is a z-domain model of the PLL with one update a
reference edge, after the z-domain models of a voltage or word controlled PLL
in Dietl and Sareen, *Low power, small die-size PLL using semi-digital storage
instead of big loop filter capacitance* (slides 12, 13 and 22 to 25). It gives
the loop figures that the transistor runs cannot reach in CI: cold lock,
relock, bandwidth, peaking and the phase hit of a pointer move. Its functions
take the loop's parameters as arguments, so the same code runs a corner's
measured parameters or a published loop.

Time-domain loop
----------------

The loop runs from edge to edge. Between two edges every control is constant,
so the ring's phase is integrated in closed form:

- The ring runs at F(p, vL, vU) + ΔF_N(vprop − vcm). F is a function argument,
  either a table measured on transistors (levels of L and U for each band p) or
  the ring's frequency against the mirror's summed current with one cell
  transfer with flat ends. A held cell that is off its rail moves the ring as L
  (held high) or U (held low) would at that level.
- ΔF_N is the frequency that vprop moves, from a table of the ring's frequency
  against vprop measured at N's lock point, linear between its points and
  extended along its end slopes. Each N in use has its own table, and a loop
  given by one slope (kp) takes a straight line at every N. The loop bench
  checks this path on transistors past ±80 mV with the calibration's forced
  pulses (Tempspine datasheet, Loop bench).
- The proportional voltage follows the exact response of R ∥ Cr (R to vcm) to
  Icp_p for as long as UP or DN is high, and stops at the pump's compliance
  (vcm ± prop_swing). Along that exponential vprop crosses the table's points
  at known times, and ΔF_N is linear between them, so the cycles that it adds
  are integrated in closed form piece by piece.
- Each active cell takes its own up or down current (Icp_i scaled by N/16)
  while its integral pulse is high, stops at its pump's compliance, and takes
  its net charge at zero error once a reference cycle. While UP and DN overlap
  in the reset pulse the integral pump nets nothing, because the measured net
  charge already holds the mismatch over the reset pulse. Every cell leaks.
- The next divider edge is where the ring's phase reaches N cycles.

The logic is modelled as tsp_ctrl is specified: a tri-state PFD
with its reset pulse, the guard that clips upi and dni at 0.5 ns while
locked, the pointer rules of the semi-digital storage with each cell's own
trip points and no move for two cycles after a move, the keepers as each
cell's knee and park flags set them, the weak hold switch (R_hold·Cs toward the rail), lock
after 64 cycles inside the lock window, and hold on a miss in lock or on three
divider edges without a reference edge. Hold stops the pumps, the keepers,
the hold ramps and the pointer. After eight good reference edges the next one
restarts the divider and the PFD, and the integral pumps stay off for 12
reference cycles.

The time-domain loop and the linearised H(z) below agree on a 2 ps phase step
to 0.2% of the step (tests/test_model_linear.py).

Linear response
---------------

A pulse of width Δt adds K_P·Δt cycles through R ∥ Cr, spread over the
following updates by a = exp(−Tref/τ), and steps the frequency by
K_I·Δt from the next update on, where K_I is the sum of Kt·Icp_i/Cs over the
tuning cells and Kt comes from F at the locked point. K_P = Kp_N·R·Icp_p, where
Kp_N is the slope of N's table at vcm, through its points at ±40 mV. With
f0 = N/Tref the
open loop from the divider's time error to itself is

   L(z) = [K_P·(1 − a)/(1 − a·z⁻¹) + K_I·Tref/(1 − z⁻¹)] / (f0·(z − 1))

and the bandwidth is the −3 dB point of L/(1 + L) below fref/2. Calibration
holds the count, not K_P/N. The calibration's pulses take vprop 50 to 80 mV from
vcm, where the ring's slope has fallen, so a table that bends away from its
slope at vcm needs a higher code for the same count and leaves K_P/N above
50 MHz. Icp_i scales with N, so the response depends on N through Kt, the
trim step and the bend of N's table.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is made
   * - cold_lock_ns
     - worst over N of the time from reset release (256 ns of bias wait and 16
       preset cycles included) to the divider edge after which every phase
       error stays within 5 ps, from p = 4 and the mid-scale trim
   * - relock_ns
     - worst over N, one or both cells tuning and 16 restart instants over the
       VCO period, from the first returned reference edge after a 5 µs loss
       that starts in lock
   * - bandwidth_mhz
     - the case nearest a bound of 8 to 16 MHz on a log scale, over N and one
       or both cells tuning, after the trim search at that N
       (bandwidth_min_mhz and bandwidth_max_mhz are printed beside it)
   * - peaking_db
     - worst over the same cases
   * - move_hit_ps
     - worst over the seeds of the largest change of phase error within 64
       cycles of a move made in lock, from the error just before the move, over
       a long lock started cold at N = 16 while the ring drifts down and back
       by walk
   * - moves
     - the number of moves made in lock, which must not be zero
   * - cal_failures
     - the number of cases of N and cell state whose calibration ended in
       cal_fail (count more than cal_target/8 from cal_target). Such a case
       keeps the code that calibration ended on in its bandwidth, peaking and
       relock, so its figures are those of the loop it leaves

A lock figure that is not reached within its run, a lock point that no band
reaches, or a long lock without a move ends the run with an error, after the
figures that were made.

Parameter file
--------------

``python3 -m model PARAMS.json`` reads one JSON file in SI units.
tests/cases/model_loop.json is a complete example with synthetic bands centred
on 3.75 GHz at mid-scale.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - prop or kp
     - the ring's frequency against vprop − vcm at each N's lock point
       (``{"12": [[offset, frequency], ...], ...}``, offsets rising through 0,
       frequencies rising, at least three points, a table for reference_n and
       for every N of the scenario), or one slope in Hz/V for every N
   * - r, cr
     - the proportional resistor and ripple capacitor
   * - icp_prop
     - proportional pump current of each of the 32 trim codes, as measured
       (calibration searches whatever law the pump has)
   * - cell or cells
     - one cell for all eight, or eight: icp_up, icp_down (at N = 16), cs,
       leak, net_charge, compliance_low, compliance_high, trip_high, trip_low
   * - oscillator
     - levels_low, levels_up and seven bands of frequencies (a measured
       table), or ring (current and frequency pairs) and base_current with
       either a measured cell transfer (level and current pairs, flat past
       its ends) or cell_current, knee_low and knee_high
   * - vdd, vcm, prop_swing, tref, reset_pulse, guard_clip, lock_window,
       hold_resistance, keeper, knee_high, knee_low, park_high, park_low,
       cal_target, trim_reset, bias_wait,
       preset_cycles, restart_hold_cycles, validate_edges
     - optional, with the plan's values as defaults
   * - scenario
     - dividers, lock_tolerance, hold_time, restart_points, cold_cycles,
       relock_cycles, settle_cycles, long_lock_cycles, walk, seeds, and the
       fixed-seed spreads trip_sigma, pump_sigma, leak_sigma, charge_sigma,
       keeper_sigma
   * - runs
     - the runs that measured each value, kept for the reader and not read

A missing or garbled file, a missing key, an unknown key or a value that is not
a finite number stops the run with an error.

Example run
-----------

``python3 -m model tests/cases/model_loop.json`` takes about 50 s of CPU. Its
bands are synthetic, so its figures show how the loop behaves, not the design:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst case
   * - cold_lock_ns
     - 2924
     - N = 12
   * - relock_ns
     - 224
     - N = 16, both cells tuning
   * - bandwidth_mhz (min, max)
     - 10.37 (10.37, 11.55)
     - N = 18, one cell tuning
   * - peaking_db
     - 0.99
     - N = 18, both cells tuning
   * - move_hit_ps
     - 0.00 (8 moves in lock)
     - flat cell ends, so no move shows
   * - cal_failures
     - 0
     - one slope at every N (kp), trim 5 to 12

Cold lock is set by the slow closed-loop pole, not by the slew. At N = 12 the
slew from mid-scale ends by about 0.56 µs but leaves about 1.7 ns of phase
error, which decays with a time constant of about 0.4 µs, so the error reaches
5 ps only at 2.9 µs. A higher K_I where peaking allows, or a start closer to
the target, is what shortens it.

Model bench
-----------

bench/model.py measures the model's parameters at the corner with short block
runs, writes them to model_params.json in its run folder with the run behind
each value, and runs every figure above on them. At ss it also prints the jitter
estimate and its terms from bench/jitter.py. Every block is on transistors with
its real bias from tsp_bias at div_sel = 2 (N = 16).

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Parameters
   * - model_cell_sweep, model_cell_sweep_down
     - DC sweep of the level of cell 4 (L of band 4, the other cells in their
       band-4 roles into the mirror) and of five cells forced to the same level,
       one in each pump state and two as L and U on pair lines of their own,
       whose outputs see a copy of the summing node, run up from 20 mV and down
       from VDD to mid-swing
     - Icp_i up and down at mid-swing, compliance (half the mid-swing current),
       leak, keeper current, knee and park flags (where each keeper's current
       halves and returns), hold resistance, the transfer iout(vc), vu and vd
   * - model_prop_sweep, loop_trim
     - DC sweeps of tsp_cpprop at the top code against vprop, and of its up
       current against the trim code with vprop at vcm
     - R, the pump's compliance about vcm (90% of its current), Icp_p of all 32
       codes
   * - model_cmp
     - two cells whose levels are ramped by 2 mV a cycle through vu and vd,
       clocked at 1 GHz through a kit inverter, until both comparators have
       decided
     - trip points
   * - model_pfd
     - tsp_pfd with lumped pump and cell loads, ref and fb through kit
       inverters, errors of 0, ±2 ps and 1.5 ns with the guard on
     - reset pulse, static offset, dead zone (logged), guard clip
   * - cell_charge_mid
     - the cell bench's charge run at mid-swing
     - net charge a cycle at zero phase error
   * - model_ring
     - ring, mirror and loaded phase buffers with the cells replaced by a sink
       that steps through nine summed currents, from all cells at their lowest
       to all at their highest, and then vprop stepped to the pump's
       compliance at the highest current, as one staircase at a 1.5 ps step
       limit (the first level counted over 0.8 to 1.8 ns, each later one held
       1.3 ns and counted after 0.3 ns)
     - F through the summed current and the transfer, highest frequency
   * - model_prop
     - the same deck at the summed current that the nine points put on each
       N's target in turn, vprop at vcm for the ring's usual start and count
       (0.8 to 1.8 ns, and 1.3 ns counted after 0.3 ns for the later N), then
       at +40, +80 and +160 mV for 1 ns each, −40 mV for 1 ns, −80 mV for
       1.5 ns and −160 mV for 2 ns, each counted after 0.2 ns
     - the table of F(vprop) at N's lock point, Kp_N

Cs and Cr are read from the netlists with the corner's kcap and kwire. The
random spreads of the long lock are fixed-seed draws (seeds 1 to 3): 14.1 mV a
comparator (its input pair at 10 mV a device), 2% a pump (the cell's mismatch
budget, since no mismatch run of the cell exists), 20% a keeper, and the
measured leak and net charge as their own spreads. The ring drifts down and
back by 1.5 band widths over the 1 ms lock so that the pointer moves both
ways.

The pump's up current is the sink's current. The balance loop holds the
source's gate where the source matches the sink at vc, and a short pulse leaves
it there, while a static up state pulls the loop off balance (32 µA against
10.6 µA at tt). The static up current bounds the pulse only where the source
runs out of headroom near VDD.

Figures of the model bench
--------------------------

Runs of bench/model.py of commit 4ff49b4 outside signoff, at most two corners
at a time, each on one core. Every parameter comes from transistor runs of the
schematics at the corner, and the figures from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - cold_lock_ns
     - 4968 (N = 12)
     - 7524 (N = 12)
     - at least 10320 (N = 16)
     - at most 2000
   * - relock_ns
     - 264
     - 296
     - 268
     - at most 400
   * - bandwidth_mhz (min, max)
     - 12.95 (10.71, 12.95)
     - 12.59 (10.64, 12.59)
     - 16.71 (9.47, 16.71)
     - 8 to 16
   * - peaking_db
     - 0.99
     - 0.83
     - 1.53
     - at most 2
   * - move_hit_ps
     - 11.10
     - 48.06
     - 0.05
     - at most 25
   * - cal_failures
     - 0
     - 0
     - 2 (N = 12)
     - 0
   * - jitter_ps
     -
     - 14.43
     -
     - at most 4

Calibration at each N (trim code, count against cal_target = 51, and Kp_N):

.. list-table::
   :header-rows: 1

   * - N
     - tt
     - ss
     - ff
   * - 12
     - 0, 57, 10.85 GHz/V
     - 3, 49, 6.90 GHz/V
     - 0, 73, 14.54 GHz/V, cal_fail
   * - 16
     - 4, 51, 9.80 GHz/V
     - 10, 50, 6.41 GHz/V
     - 0, 47, 12.87 GHz/V
   * - 18
     - 6, 49, 9.45 GHz/V
     - 15, 49, 6.21 GHz/V
     - 2, 48, 12.28 GHz/V

The proportional path bends away from its slope at vcm in both directions.
At N = 16 vprop moves the ring by:

.. list-table::
   :header-rows: 1

   * - vprop − vcm (mV)
     - tt (MHz)
     - ss (MHz)
     - ff (MHz)
   * - −160
     - −1113
     - −749
     - −1663
   * - −80
     - −799
     - −519
     - −1118
   * - −40
     - −423
     - −275
     - −567
   * - +40
     - +361
     - +238
     - +463
   * - +80
     - +614
     - +412
     - +779
   * - +160
     - +885
     - +614
     - +1107

The tt and ss parameter files run through ``python3 -m model`` with one line
of Kp_16 at every N give codes 0, 3 and 5 at tt and 4, 9 and 11 at ss for
N = 12, 16 and 18. With the tables, K_P/N
of the calibrated loop at ss rises from 49.6 MHz at N = 12 to 55.8 MHz at
N = 18, and the ff bandwidth at N = 12 reads 16.71 MHz, where the bench with
one Kp (commit dbb8a2c) read 14.83 MHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Kt at the lock point, N = 16 (GHz/V)
     - 1.376
     - 1.127
     - 0.665
   * - K_I a cell, N = 16, one cell tuning (Hz/s)
     - 3.76e+15
     - 2.35e+15
     - 2.46e+15
   * - Icp_p, trim 0 to 31 (µA)
     - 41.1 to 162.0
     - 38.9 to 150.5
     - 46.6 to 184.2
   * - R (kΩ), Cr (pF)
     - 1.500, 2.00
     - 1.725, 2.30
     - 1.275, 1.70
   * - proportional compliance about vcm (mV)
     - ±300
     - ±252
     - ±300
   * - Icp_i up and down (µA), Cs (pF)
     - 12.85, 4.70
     - 11.26, 5.41
     - 14.79, 4.00
   * - trip points, cmp_lo and cmp_hi (V)
     - 0.3000, 0.4000
     - 0.2849, 0.3801
     - 0.3150, 0.4200
   * - highest ring frequency (GHz)
     - 6.04
     - 5.49
     - 6.60

The runs cost 8.6 CPU minutes at tt (391 s in ngspice, 122 s in the model),
8.5 at ss before the jitter estimate (398 s and 113 s) and 21.2 at ff (1126 s
and 145 s). The three F(vprop) runs take 32 to 54 s each. At ff the cell sweep
alone takes 636 s, most of it in KLU's failing operating point before the
sparse solver.

Relock is met at every corner, and bandwidth and peaking at tt and ss. Cold
lock is missed at every corner and move_hit at ss. At ff the proportional
trim has no code low enough for N = 12, whose Kp is 14.5 GHz/V: code 0 counts
73 and leaves K_P/N at 72 MHz, which takes the bandwidth past 16 MHz.

Limits of the model
-------------------

- A cell's transfer is one curve for all cells. Mismatch is drawn for trip
  points, pump currents, leak and net charge only.
- The comparators' random offsets are drawn in the model, not simulated with
  offsets on their devices.
- The pumps stop hard at their compliance, where the transistors lose current
  gradually.
- vcm is fixed. The bias makes it with a divider of 8 kΩ and 5 pF, which the
  calibration's forced pulses move by several mV (Design failures,
  Proportional pump).
- F(vprop) is measured over ±0.16 V and extended along its end slopes up to
  the pump's compliance (±0.23 to ±0.30 V). It is measured with the ring at
  N's lock point and taken as the same shift at any other ring frequency of
  that N, as in cold lock.
- The trim search keeps the highest code whose count is at most cal_target.
