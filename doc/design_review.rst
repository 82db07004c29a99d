Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each
finding below is a concrete failing case, with the fix that the plan now carries
and the row, bench or run that covers it. "Pending" names the part still to come
that brings the cover; those parts stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With K_P/N = 62.5 MHz and both cells inside the rails, the sampled loop
       reaches 16.1 MHz at typical and 16.8 MHz at the slow corner.
     - blocks a row
     - K_P/N = 50 MHz (cal_target 51), K_I = 3.6e15 Hz/s a cell.
     - bandwidth and peaking rows; pending (model)
   * - Pump mismatch and leakage move the difference of the active pair by up to
       5 mV/µs, so both cells drift to mid-swing and a move latches one half a
       supply from its rail.
     - blocks lock
     - A keeper toward each active cell's own rail while both cells tune.
     - tsp_cell has keepers with their own enables (``bup``, ``bdn``), set by
       the logic only while both cells tune (checked by tb_tsp_ctrl);
       move_hit row pending (model)
   * - pump_en reached no block, so calibration ran against a live PFD and
       ended at an end code.
     - blocks a row
     - PFD enable clears all but forced outputs; int_en gates the integral pulses;
       a cell is active when neither hi nor lo is set.
     - tsp_pfd has en and int_en, tsp_cell gates its pump; calibration cases
       of the logic bench, whose loop model keeps the PFD live unless disabled
   * - The divider loaded ph0 alone, and the spacing budget ignored that a
       spacing is the difference of two paths.
     - blocks a row
     - A ninth phase buffer feeds the divider, ph1 to ph7 drive dummy copies,
       repeaters are four parallel instances.
     - tsp_tap has four parallel repeaters; phase_spacing pending (spacing bench)
   * - Realignment leaves up to one VCO period of phase error, which winds up the
       cells and takes relock to 430 ns at N = 12.
     - blocks a row
     - Integral pumps off for 12 reference cycles after the restart.
     - relock row pending (model, logic)
   * - Calibrating before acquisition made cold lock take 11 µs.
     - blocks a row
     - Acquire on mid-scale codes, then calibrate in hold and relock.
     - cold_lock row pending (model, sequencer)
   * - The resistor's noise was twice its budget at 3.45 kΩ.
     - margin
     - R = 1.5 kΩ with Icp_p = 80 µA and Cr = 2 pF.
     - tsp_cpprop uses 1.5 kΩ and 2 pF; jitter row pending (model)
   * - The divider was rated below the ring's top frequency, so at the slow
       corner and N = 18 the loop ran to p = 7 and stayed.
     - blocks a row
     - Both dividers work 10% above F(7, VDD, VDD) + Kp·0.16 V; lock-up restarts
       acquisition.
     - divider_margin row (osc bench); lock-up case of the logic bench
   * - A divider write or a reference loss during calibration left a stale or
       corrupt trim.
     - blocks a row
     - Such events restart calibration; cal_fail beyond 1/8 of cal_target.
     - divider-write and calibration cases of the logic bench
   * - Latching a railed cell at once steps the ring by about 40 MHz.
     - margin
     - A weak hold switch takes the cell to its rail over about 5 µs; a strong
       switch acts only in reset and preset.
     - tsp_cell has both switches; move_hit row pending (model)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At the slow corner a loop that locks in band 7 has range_edge set, and a
       count window that spans the acquisition reads low, so the lock-up rule
       presets and acquires forever.
     - blocks lock
     - Lock-up only when p = 7, cell 8 has stayed above Vu for a whole count
       window and the count is at least 3 low.
     - logic bench cases locking in bands 1 and 7 and recovering from
       lock-up at p = 7
   * - A reference loss just after a pointer move lets the weak hold switch move
       the ring by about 40 MHz during 5 µs of hold.
     - blocks a row
     - Freeze the moving cell's hold switch whenever the pumps stop.
     - logic bench cases of a loss right after a move in each direction
   * - The even loop of the ring has a latched DC state, and nothing starts it.
     - blocks lock
     - tsp_ring has a start input that forces complementary levels.
     - tsp_ring start input, driven by preset; the oscillator bench releases the
       ring from the latched state at every corner (run osc_latched) and fails
       if it does not oscillate
   * - Two missing reference edges stop the pumps through miss with no rule to
       start them again.
     - blocks a row
     - Every miss enters hold, left through 8 good edges and a restart.
     - logic bench cases of one-edge and two-edge dropouts
   * - The jitter estimate leaves out the transconductors, mirror and bias.
     - blocks a row
     - Add their .noise through the measured frequency sensitivity.
     - jitter bench terms isum and mirror_vbn, from .noise through the
       measured frequency sensitivity (model bench at ss)
   * - A bleed equal to the worst drift lets both cells meet at mid-swing.
     - blocks a row
     - Bleed at least twice the worst drift with its own mismatch and hot leak.
     - keeper at 35 MΩ (7.1 nA at ss); move_hit with fixed-seed pump and
       keeper mismatch (model bench); pending (review_bleed_margin)

First transistor loop
---------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL-1. In lock at tt the tuning cell's NMOS down switch conducted only
       near the top of its gate pulse (220 aC against 290 aC up), and the
       cell gained 77 aC a cycle at zero phase error.
     - blocks lock
     - Transmission-gate steering on both sides, with the idle node held at
       vc by the balance loop.
     - cell_charge row (cell bench, every corner); lock_typical and
       lock_every_corner rows
   * - FL-2. upi reached its switch through one gate and dni through two.
     - degrades margin
     - Up and down gating of the same NAND and inverter.
     - cell_charge row; tb_cell_pulse
   * - FL-3. The cell's gain is 2.4 times the plan's, so peaking reaches 2.06
       dB at tt with both cells tuning.
     - blocks a row
     - Design K_I from the measured gains with Cs or Kt, never a smaller
       pump.
     - bandwidth and peaking rows (model bench, every corner); Cs is 4.7 pF,
       which gives K_I of 3.6e15 Hz/s a cell at tt
   * - FL-4. A cell parked near VDD still tunes (81 MHz over its last 60 mV
       at tt).
     - blocks a row
     - A cell current flat near both rails.
     - cell_park row (cell bench, every corner), met by the second attempt
       recorded in doc/failures.rst
   * - FL-5. A released cell's pump bias loop slewed for about 50 ns.
     - blocks lock
     - The balance loop runs in held cells, balancing at vu or vd.
     - cell_release row (cell bench, every corner)
   * - FL-6. The bleed sat on the tuning cell (9.7 aC a cycle).
     - degrades margin
     - Keepers only while both cells of the pair tune.
     - keeper enables checked by tb_tsp_ctrl; cell_charge row runs with the
       keepers off
   * - FL-7. Mid-scale runs at 5.93 GHz, 2.9 GHz above N = 12's target.
     - blocks a row
     - Centre the bands with the least cell gain that covers the range.
     - osc bench rows (mid-scale 3.82 GHz at tt); cold_lock row, still
       missed and pending, with its first attempt in doc/failures.rst
   * - FL-8. The behavioural ring was fitted to kit-inverter loads, about 9%
       fast.
     - blocks a row
     - Oscillator runs carry the real phase buffers and their loads.
     - osc bench and the loop bench's fits (decks.phase_loads)
   * - FL-9. A crashed loop bench passed CI behind pending rows.
     - blocks trust in CI
     - Benches print their figures whenever their runs ran and exit non-zero
       only on a failure.
     - settle_spread row (met), cell_charge and cell_release rows, unit tests
       of the loop bench
   * - FL-10. Trims from a clamped formula, a divider search without a
       bracket, and tests that missed planted slips.
     - blocks trust in the rows
     - Trim from pump currents measured at the corner; divider search over
       all four codes naming its bracket; known-answer tests of the bench
       code.
     - tests/test_loop_bench.py, test_osc.py, test_spice.py,
       test_cell_bench.py
   * - FL-11. CI cost about 190 CPU minutes with two benches.
     - blocks landing on two cores
     - A budget of about 200 CPU minutes, each bench priced from its own run.
     - README, Cost of the sign-off
   * - RP-1. A keeper enabled from Vu or Vd lands on a tuning cell.
     - blocks a row
     - A parked cell's keeper only from a threshold inside its flat zone;
       every keeper stops with the pumps.
     - pending (review_bleed_margin): the keepers are still enabled from Vu
       and Vd, which the long lock of the model at ss shows to be wrong
   * - RP-2. With both cells tuning nothing holds their split.
     - blocks lock
     - Differential keeper from one bias while both tune.
     - keepers on while both tune (tb_tsp_ctrl, tb_ctrl_cosim); move_hit row
       over a 1 ms lock (model bench), pending at ss
   * - RP-3. Flat to 1% is not hitless.
     - blocks a row
     - Flatness stated in frequency, 0.2 MHz over the excursion.
     - cell_park row (cell bench, every corner)
   * - RP-4. Every miss entering hold locks the loop out of a downward N
       change.
     - blocks a row
     - A miss enters hold only while locked; a divider write clears locked
       first.
     - logic bench cases of divider writes from 16 and 18 to 12; the
       planted fault miss_out_of_lock is caught by them
   * - RP-5. The cost budget did not add up.
     - blocks landing on two cores
     - Settling run from the locked state; locked bench step control checked
       against a fine run.
     - settling run starts from the locked state; locked bench pending

Review of the integrated loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 10 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1. signoff starts every bench as ``python3``, which on a fresh
       machine has no scipy, so the model bench stopped at import and the loop
       bench after its settling runs.
     - blocks CI
     - One environment, build/venv, that make builds first for every target
       that runs Python and puts first on PATH, signoff's benches included.
     - .ci/run checks the imports with the python3 that the benches find; the
       whole ``bash .ci/run`` in a fresh clone with an empty HOME on a machine
       whose python3 has no scipy
   * - RV-2. Trim code 0 gave 46.6 µA at ff where N = 12 needs 36.5 µA, so
       calibration ended in cal_fail, and Kp was taken at N = 16 alone.
     - blocks a row
     - The trim is a 2-bit exponent on the source diode times a 3-bit
       mantissa (21 to 137 µA at tt); Kp at each N's lock point; a failed
       calibration is a failed figure.
     - cal_failures row (model bench, every corner); known-answer test that
       plants a cal_fail in the model's inputs (tests/test_model_figures.py);
       the planted fault
       prop_top_leg_on (trim bit 4 stuck) fails bandwidth
   * - RV-3. The model took the proportional path as one line, while the ring
       moves a third as much past 80 mV.
     - degrades calibration, cold lock and relock
     - F(vprop) measured at N = 12, 16 and 18 on a 7-point grid over
       vcm ± 0.16 V and interpolated by the model in the proportional path,
       the calibration count, cold lock and relock.
     - model bench's staircase ring runs; tests/test_model_prop.py and
       tests/test_model_bench.py; the loop bench's forced case (the
       transistor proportional pump forced up, then down, into the ring at
       the lock level, at the calibrated code and at code 31, which takes
       vprop past ±130 mV at every corner), against the model's
       proportional segment, so that loop.agreement_pct is the worse of it
       and the phase step; tests/test_loop_known.py
   * - RV-4. The keepers were 35 MΩ resistors, whose currents differ wherever
       vL + vU is not VDD.
     - blocks move_hit, area
     - Equal currents from one reference in the bias, steered in each cell
       from knee and park flags on its transconductor.
     - move_hit row (model bench, every corner: 0.058, 1.37 and 0.052 ps at
       tt, ss and ff on 07cf24f); relock at ff with N = 16 and both cells
       tuning 196 ns; the cell bench's rows; the failure notes (Loop model,
       move_hit, fourth and fifth attempts)
   * - RV-5. The locked bench cost about 95 CPU minutes a corner.
     - blocks lock_count, lock_sign, reference_spur and power in CI
     - One self-aligned run of 49.75 ns, trapezoidal at a 1.5 ps limit.
     - datasheet (Locked bench) with its solver trials and device counts;
       count 0 and sign 1 at tt, ss and ff outside CI, 25 to 55 CPU minutes a
       corner, and its 1.5 ps step runs the ring 79 ppm slow, 0.4 to 1.0 ps
       off a 0.75 ps run over ten cycles, so it stays outside CI and its rows
       stay pending
   * - Bands missed 3.0 to 4.5 GHz at 0 and 100 °C with each corner's own
       passives (top 3.93 GHz at ss, 0.665 V, 0 °C).
     - blocks a row
     - Vgs/R base reference, no parked-cell floor, cells 1.375 times, Cs 8.4 pF.
     - range_low_ends, range_high_ends
