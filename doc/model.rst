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
       clocked at 1 GHz through a kit inverter
     - trip points
   * - model_pfd
     - tsp_pfd with lumped pump and cell loads, ref and fb through kit
       inverters, errors of 0, ±2 ps and 1.5 ns with the guard on
     - reset pulse, static offset, dead zone (logged), guard clip
   * - cell_charge_mid
     - the cell bench's charge run at mid-swing
     - net charge a cycle at zero phase error
   * - model_ring_0 to 8, model_kp_plus and minus, model_top
     - ring, mirror and loaded phase buffers with the cells replaced by a sink,
       at nine summed currents from all cells at their lowest to all at their
       highest, ±40 mV of vprop at the current for 4.0 GHz, and the highest
       current with vprop at the pump's compliance
     - F through the summed current and the transfer, Kp, highest frequency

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

Runs of bench/model.py of commit 7f5b5c1 at the design corners, outside
signoff, one corner at a time on one core. The ss run took its jitter terms
from a stand-in, so it gives no jitter figure here.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - cold_lock_ns
     - 2272
     - 9484
     - 1764
     - at most 2000
   * - relock_ns
     - 252
     - 268
     - 200
     - at most 400
   * - bandwidth_mhz
     - 14.82
     - 13.69
     - 18.29
     - 8 to 16
   * - peaking_db
     - 2.446
     - 1.909
     - 3.178
     - at most 2
   * - move_hit_ps
     - 27.15
     - 44.34
     - 16.74
     - at most 25

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - Kt at the lock point, N = 16 (GHz/V)
     - 1.133
     - 1.509
     - 2.216
   * - K_I a cell, N = 16, one cell tuning (Hz/s)
     - 6.01e+15
     - 6.28e+15
     - 1.58e+16
   * - Kp (GHz/V)
     - 9.80
     - 6.41
     - 12.87
   * - K_P at trim 0 to 31, N = 16 (GHz)
     - 0.60 to 2.38
     - 0.43 to 1.67
     - 0.76 to 3.03
   * - Icp_p, trim 0 to 31 (µA)
     - 41.1 to 162.2
     - 38.9 to 151.1
     - 46.6 to 184.4
   * - R (kΩ), Cr (pF)
     - 1.500, 2.00
     - 1.725, 2.30
     - 1.275, 1.70
   * - proportional compliance about vcm (mV)
     - ±282
     - ±231
     - ±295
   * - Icp_i up and down (µA)
     - 10.62
     - 9.57
     - 12.11
   * - Cs (pF)
     - 2.00
     - 2.30
     - 1.70
   * - cell compliance (V)
     - 0.080 to 0.655
     - 0.094 to 0.602
     - 0.074 to 0.697
   * - trip points, cmp_lo and cmp_hi (V)
     - 0.1740, 0.5260
     - 0.1652, 0.4998
     - 0.1827, 0.5523
   * - net charge at zero error (aC a cycle)
     - -9.1
     - -16.7
     - -6.9
   * - leak at mid-swing (pA)
     - -6.9
     - +2.9
     - -12.4
   * - keeper (nA)
     - 5.00
     - 4.13
     - 6.18
   * - hold resistance (MΩ)
     - 1.22
     - 1.38
     - 1.03
   * - reset pulse (ps)
     - 37.5
     - 47.7
     - 31.5
   * - guard clip (ns)
     - 0.507
     - 0.465
     - 0.568
   * - highest ring frequency (GHz)
     - 8.68
     - 7.08
     - 10.04

The runs cost 6.0 CPU minutes at tt (238 s in ngspice, 119 s in the model), 6.1 CPU minutes at ss (265 s in ngspice, 99 s in the model), 6.2 CPU minutes at ff (283 s in ngspice, 86 s in the model).

Relock is met at every corner, bandwidth at tt and ss, and cold lock and move
hit at ff. The misses have these causes:

- Peaking (2.45 dB at tt, 3.18 dB at ff) comes from K_I with both cells tuning:
  1.65e16 Hz/s at N = 12 at tt and 3.0e16 Hz/s at N = 16 at ff, where Kt is
  2.2 GHz/V and Cs 1.7 pF. The ff bandwidth of 18.3 MHz has the same cause at
  N = 12, and calibration ends there at code 0 with cal_fail, because the lowest
  code already gives K_P/N = 64 MHz. A larger Cs is the cure, with the trim's
  lowest current lowered for ff.
- Cold lock is missed at N = 12. At tt the slew from mid-scale ends in band 1 and
  the slow pole then needs 2.27 µs. At ss the loop settles in band 1 with L at
  its pump's compliance (0.60 V), where its up pulses are lost, and the phase
  error drifts by 30 ps over 5 µs before it settles.
- Move hit (27 ps at tt, 44 ps at ss) comes from cells that are latched where
  their current still depends on their level, because the transfer is not flat
  near VDD (the cell_park row).

Limits of the model
-------------------

- A cell's transfer is one curve for all cells. Mismatch is drawn for trip
  points, pump currents, leak and net charge only.
- The comparators' random offsets are drawn in the model, not simulated with
  offsets on their devices.
- The pumps stop hard at their compliance, where the transistors lose current
  gradually.
- The trim search keeps the highest code whose count is at most cal_target.
