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
     - A bleed toward each active cell's own rail while the pumps run.
     - tsp_cell has the bleed (``bup``); move_hit row pending (model)
   * - pump_en reached no block, so calibration ran against a live PFD and
       ended at an end code.
     - blocks a row
     - PFD enable clears all but forced outputs; int_en gates the integral pulses;
       a cell is active when neither hi nor lo is set.
     - tsp_pfd has en and int_en, tsp_cell gates its pump; calibration case
       pending (logic bench)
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
     - divider_margin row (osc bench); lock-up case pending (logic bench)
   * - A divider write or a reference loss during calibration left a stale or
       corrupt trim.
     - blocks a row
     - Such events restart calibration; cal_fail beyond 1/8 of cal_target.
     - pending (logic bench)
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
     - pending (sequencer, logic bench cases in bands 1 and 7)
   * - A reference loss just after a pointer move lets the weak hold switch move
       the ring by about 40 MHz during 5 µs of hold.
     - blocks a row
     - Freeze the moving cell's hold switch whenever the pumps stop.
     - pending (hold logic, relock cases with a move in progress)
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
     - pending (hold logic, logic bench dropout cases)
   * - The jitter estimate leaves out the transconductors, mirror and bias.
     - blocks a row
     - Add their .noise through the measured frequency sensitivity.
     - pending (jitter budget)
   * - A bleed equal to the worst drift lets both cells meet at mid-swing.
     - blocks a row
     - Bleed at least twice the worst drift with its own mismatch and hot leak.
     - pending (cell bleed sizing, move_hit with fixed-seed mismatch)
