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

- The ring runs at F(p, vL, vU) + Kp·(vprop − vcm). F is a function argument,
  either a table measured on transistors (levels of L and U for each band p) or
  the ring's frequency against the mirror's summed current with one cell
  transfer with flat ends. A held cell that is off its rail moves the ring as L
  (held high) or U (held low) would at that level.
- The proportional voltage follows the exact response of R ∥ Cr (R to vcm) to
  Icp_p for as long as UP or DN is high, and stops at the pump's compliance
  (vcm ± prop_swing).
- Each active cell takes its own up or down current (Icp_i scaled by N/16)
  while its integral pulse is high, stops at its pump's compliance, and takes
  its net charge at zero error once a reference cycle. While UP and DN overlap
  in the reset pulse the integral pump nets nothing, because the measured net
  charge already holds the mismatch over the reset pulse. Every cell leaks.
- The next divider edge is where the ring's phase reaches N cycles.

The logic is modelled as tsp_ctrl is specified: a tri-state PFD
with its reset pulse, the guard that clips upi and dni at 0.5 ns while
locked, the pointer rules of the semi-digital storage with each cell's own
trip points and no move for two cycles after a move, the differential keeper
while both cells tune, the weak hold switch (R_hold·Cs toward the rail), lock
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
tuning cells and Kt comes from F at the locked point. With f0 = N/Tref the
open loop from the divider's time error to itself is

   L(z) = [K_P·(1 − a)/(1 − a·z⁻¹) + K_I·Tref/(1 − z⁻¹)] / (f0·(z − 1))

and the bandwidth is the −3 dB point of L/(1 + L) below fref/2. Because
calibration holds K_P/N and Icp_i scales with N, the response depends on N
only through Kt and the trim step.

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
   * - kp, r, cr
     - Hz/V of vprop, the proportional resistor and ripple capacitor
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
       hold_resistance, keeper, cal_target, trim_reset, bias_wait,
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

Cold lock is set by the slow closed-loop pole, not by the slew. At N = 12 the
slew from mid-scale ends by about 0.56 µs but leaves about 1.7 ns of phase
error, which decays with a time constant of about 0.4 µs, so the error reaches
5 ps only at 2.9 µs. A higher K_I where peaking allows, or a start closer to
the target, is what shortens it.

Limits of the model
-------------------

- A cell's transfer is one curve for all cells. Mismatch is drawn for trip
  points, pump currents, leak and net charge only.
- The jitter estimate is not built yet.
- The trim search keeps the highest code whose count is at most cal_target.
