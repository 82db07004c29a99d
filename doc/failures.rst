Design failures
===============

Each note gives what failed, its cause and the fix. Figures are schematic
transistors at the corner named.

Bias
----

- The start-up pull-up was written as ``2M``, which ngspice reads as 2 mΩ. The
  kick node stayed at VDD, the start-up device held pbias down for good and the
  core ran at 26 µA. Fixed by writing ``meg``.
- Start-up took 222 ns at ss. With 1 pF on the core and a 2 MΩ pull-up the kick
  let go with nbias near 0.2 V, and the core then rose on a loop gain close to
  one. Fixed with 0.3 pF and 1 MΩ (104 ns).
- nint fell up to 3% short at the higher div_sel codes, because nint rises with
  the code and starves the legs' drain voltage. Fixed by legs of 30, 5 and 10
  fins into a 36-fin diode (+1.0% to −1.3%).
- A resistor from VDD into the degeneration node flattened the supply
  dependence only near a cliff, and at 70 kΩ it made a second stable state at
  0.5 µA. It was dropped, so the current still moves about 1% for each 1% of
  VDD.

Storage cell
------------

- Resistor values written ``1.2M`` and ``70M`` were read as milliohms, so the
  bleed shorted the storage node (30 µA idle). Fixed by writing ``meg``.
- Plain mirrors gave 8.3 µA down against 11.8 µA up at vc = 0.1 V (35%
  mismatch). Fixed with a replica branch and two error amplifiers that set the
  source's gate.
- A five-transistor amplifier could not pull the source's gate below its own
  tail, so the up current collapsed above vc = 0.5 V. Fixed with folded outputs
  that reach both rails.
- Single off switches leaked 2.2 nA net into Cs at ss. Fixed with stacked
  switches whose middle node is parked at the far rail (about 0.1 nA at tt).
- The set-reset latches of the comparators come out of the operating point at
  their metastable point, which stalls the transient. Every deck now gives them
  an initial state, and the loop decks start with the comparator clock low.
- The NAND latch loaded the two comparator outputs unequally, giving +10 mV of
  systematic offset on cmp_hi. Fixed with an inverter on each side.
- The idle down switch opened before the storage switch closed, so the sink's
  node sagged and took charge on every pulse. Fixed by reordering the gating.
- One fin with 5 kΩ degeneration gave +49% transconductor current at ff. Two
  fins with 12 kΩ give −24% to +29%.
- An enable in series with the sink, tried against the hold leak at ss, cut the
  pump current and raised mismatch to 2.8%, so it was taken out. The weak hold
  is still 36 mV short of VDD after 5 µs at ss.

- The first loop's pump lost its balance in lock (77 aC a cycle at tt). Its
  idle node floated wherever the source and sink happened to balance, its NMOS
  down switch had almost no overdrive at vc = 0.53 V, and its up and down
  gating differed by a stage. The pump was rebuilt around transmission-gate
  steering, with the same NAND and inverter gating on both sides, and the
  balance loop now holds the idle node at vc instead of balancing a separate
  replica, so the idle path is the replica.
- With two-fin transmission gates the new pump still gained 23 aC a cycle at
  0.35 V with equal 35 ps pulses (one cell, ideal pulses through kit
  inverters, tt), and 79 aC with four fins. The error is the gates' switching
  charge, which grows with their size. One-fin gates gave −3 aC.
- 20 fF and 100 fF on the idle node made the balance worse (43 aC against
  23 aC) instead of better, so the idle node carries only its wire load.
- A held cell's balance loop was switched off with its source gate at VDD, and
  after release it took about 50 ns to slew back. The loop now runs in held
  cells too, balancing at vu while the cell is held high and at vd while it is
  held low. After a release at 0.53 V the source gate moved 2.6 mV.
- The bleed sat on the tuning cell whenever the pair was active (2.4 nA,
  about 10 aC a cycle at 0.53 V). The keepers now have their own enables (bup
  toward VDD, bdn toward ground), and the logic sets them only while both cells
  of the pair lie between Vd and Vu, so a lone tuning cell has none.

- With the balance loop running in every cell, tb_cell_cmp stopped at tt with a
  time step too small at nint under trapezoidal integration. It now uses Gear
  with a 1e-16 C charge tolerance, and still stops at 222 ns at tt and 274 ns
  at ff, after the trips it measures at tt and before the cmp_hi trip at ff.
- Held cells leak through their open transmission gates at 100 °C (about 20 nA
  at ss), and the weak hold's 1.2 MΩ leaves them 27 mV below VDD and 13 mV above
  ground at ss. The pump's open gates see the idle node's level, not vc.
  Not fixed. The loop bench starts held cells at these resting levels (see
  Loop decks).

- The settled pump current was 10.6, 9.5 and 12.1 µA at tt, ss and ff against
  11 µA (cell bench, sign-off of 4c6ea75). nint was 10.45, 9.8 and 11.9 µA a
  two-fin copy, and the one-fin steering gate dropped 80 to 105 mV, so the sink
  worked at 0.25 to 0.29 V against its diode's 0.37 V. Fixed by a 29-fin nint
  diode in the bias (12.8, 11.1 and 14.8 µA).
- Raising nint by 24% moved the tuning cell's charge at mid level from −9 to
  −20 aC a cycle at tt. Neither the comparator's size nor Cs was the cause
  (the same −20 aC with 2-, 8- and 16-fin inputs and with 2 pF). Fixed by 3 fF
  on the sink node, which moves the charge by about 12 aC a fF.
- Flat cell ends, second attempt, first try: a limit and a dead zone biased
  from nbias. The knees moved with the corner (the bottom one at 0.13 V at ss
  against 0.2 V at tt, the top one beyond its edge at ss once the degeneration
  carried kres), so ss lost its flatness (8 nA, 0.35 MHz) and no Vu and Vd met
  rule 1. Fixed by replicas of the transconductor biased from a ladder inside
  each cell, so that the knees follow the ladder.
- A replica limit at the ratio 1:1 clamped softly (300 to 550 nA over the last
  125 mV), because the excess grows only linearly past the knee. Fixed by a
  limit at half ratio, which clamps hard.
- A level-shifted diode against the clamp's residual current left a 5 to 7 µA
  offset at the bottom. Dropped.
- With flat zones of 125 mV, 15 mV of comparator offset and the holds at the
  rails, rules 1 and 2 left about 5% of band overlap. Fixed with two of the
  plan's options: parked cells are held inside their flat zones (a second
  ladder in each cell gives 0.81 and 0.19 of VDD), and the comparators have
  16-fin inputs. Rule 1 then holds at every corner, with 11 mV to spare at tt
  and 1 mV at ff. cell_park reads 0.007, 0.082 and 0.003 MHz at tt, ss and ff
  (cell bench runs of the storage cell at commit a86502a).
- After that change, held cells still balanced their pump at vu and vd, which
  moved to 0.57 and 0.43 of VDD, while they rest at their hold levels, so the
  first pulse after a release from low carried 135% of an active cell's charge
  at tt and 163% at ss. The balance loop of a held cell now takes the hold
  level of its own ladder.

Phase detector
--------------

- A reset loop of seven gate stages gave 49, 65 and 40 ps at tt, ss and ff, over
  50 ps at ss. Fixed by a shorter loop with rst and en moved into a static hold,
  and part of the delay taken from 17 kΩ·kres (31.6 to 47.7 ps).
- The guard timer clipped at 0.74 ns at tt with 40 kΩ and 20 fF, and spread from
  0.37 to 0.69 ns once trimmed with ideal parts. Fixed with 75 kΩ and an NMOS gate
  capacitor (0.47 to 0.57 ns).
- The window timer measured 140 ps because its 1-fin switch dominated. Fixed
  with a 2-fin switch, 6 kΩ and 5 fF (54 ps at tt).
- With a 2-fin pass gate in the complement paths, upb led up by 1.1 ps and
  crossed at 0.39 VDD. Fixed with a 1-fin pass gate and P4 final inverters.

Oscillator
----------

- The first tuning run never asserted start and sat at the symmetric DC point
  for 3 ns. The benches now assert start, and the oscillator bench also releases
  the ring from its latched state at every corner.
- With 1-fin delay devices the ring ran at 2.76 GHz at 45 µA and flattened at the
  top, and Kp was 1.9 GHz/V. Fixed with 2-fin delay devices, starving copies at
  0.29 of the summed current and 3-fin proportional legs.
- A 28-fin mirror diode put isum at 0.19 V at ss and 195 µA, below the cells'
  floor. Fixed with a 56-fin diode.
- Flat cell ends and centred bands, first attempt (not installed). A
  transconductor folded through a PMOS copy, with a dead-zone sink below about
  0.25 V and a cascoded limit from an nbias copy near VDD (about 6 µA full
  current), on a mirror base of five nbias copies (50 µA at tt), centred the
  bands: 2.65 to 4.81 GHz at tt, 2.80 to 4.85 at ss and 2.65 to 4.78 at ff, with
  at least 50% overlap and mid-scale at 3.78 GHz at tt. The figures combine a
  transient of ring, mirror and loaded phase buffers against the summed current
  with DC sweeps of the cell at each corner, and one whole oscillator run at tt
  (3.784 against 3.779 GHz) checks the combination. A parked cell moved the
  ring by at most 0.03 MHz over its 125 mV next to ground, but by 0.8 to
  2.8 MHz next to VDD, where the limit's drain still moves a few mV, against
  0.2 MHz. The linear span (about 0.25 to 0.5 V) also put both Vd and Vu in the
  flat zones, which breaks continuity after a move, and Kt stayed at 1.65 GHz/V.
  It needs a new nbias port on the cell. The next attempt places Vu and Vd
  inside the linear span and hardens the limit.

- Oscillator runs with the real phase buffers stopped shortly after the ring's
  start with a time step too small at nbias under the trapezoidal rule at 2 ps
  or more and under Gear at the default or 1e-15 C charge tolerance. The cause
  was not found. They run at a 1 ps step limit.
- Gear read the ring 0.5% slow at a 4 ps limit with its step left to the
  truncation error, 0.15% with trtol=1 and 0.14% at 1 ps, against the
  trapezoidal rule at 0.2 ps with reltol 1e-4 (top of band 7 with vprop at
  vcm + 0.16 V, tt). The ring runs take the trapezoidal rule at 1 ps, within
  0.06% at tt, ss and ff.
- The operating point of the whole oscillator deck always went through gmin
  stepping (about 1,000 iterations, 13 to 28 s) with the ring and its loads in,
  whatever the hints and gmin settings. Each point now takes two runs: the
  operating point of bias, mirror and cells gives the cells' current and the
  bias levels, and the transient of bias, mirror, ring and loads runs with the
  cells replaced by that current. Against the whole deck this read within
  0.003% at the top of band 7 at tt and ff and at the bottom of band 1 at tt.
  Without the bias levels as initial conditions that transient found no
  operating point at band 1 bottom (tt) and band 7 top (ff).
- The divider run at ÷18 and 9.14 GHz stopped at 2.19 ns under Gear at 2 ps
  with KLU and with the sparse solver, and passes at 1 ps. A pulse clock put
  four breakpoints in every period, so the dividers now take a sine through the
  kit inverters.

Divider
-------

- The first divide-by-M feedback counted right from reset, but an exhaustive
  check found start states outside the count cycle (16 of 64 at M = 6). Fixed
  with a three-term feedback under which every state joins the cycle.
- The divide-by-2 clocked its flop straight from its input, twice an INVx1 load,
  unlike the dummy loads on the other phases. Fixed with an INVx1-sized input
  buffer.

Proportional pump
-----------------

- Steering switches of 16 and 12 fins dropped 150 and 130 mV at 160 µA, so the
  top code fell to 153 µA at ss with 7.2% compliance error. Fixed with 32 and 24
  fins.
- A 30-fin copy into a 31-fin sink diode left the sink up to 1.6% above the
  source at vprop = vcm, because the copy works at a higher drain voltage. Fixed
  with 20 fins into 21 (within ±0.37%).
- Lengths of 100 and 150 nm moved the knee out and used up the headroom, so
  compliance got worse. The pump stays at 60 nm.
- The idle pump steered both of its currents (about 72 µA at the calibrated
  code) into vcm, an 8 kΩ node with 5 pF, so their noise reached vprop at full
  gain below about 4.6 MHz (156 nV/√Hz at 1 MHz, 9.4 ps of the jitter estimate
  at ss). Fixed with a dump node held at vprop by a follower (13.1 nV/√Hz,
  0.71 ps; bench/jitter.py at ss on the first-cut loop parameters).
- The first dump node had no return path for the pulse current, which then
  returned through vcm's divider, and vcm rose to 0.68 V in tb_cpprop_dc (the
  up current at code 10 fell from 81 to 32 µA). During a pulse on one side the
  other side now returns through vcm by second-level switches.
- Driving the pump's own switches through local inverters swapped which PFD
  edge timed each switch, and the overlap charge reached 1.7 ps of up current.
  The primary switches stay on the PFD's pins and only the second level goes
  through drivers, whose one-fin first stages keep the PFD's edges as before.
- Narrow idle-path switches raised the idle source and sink levels by 5 to
  10 mV and the pulse charge by 2 to 3%, and 24-fin vcm return switches left
  7.4% compliance error at code 31 at ss. Fixed with wider switches (192 and
  144 fins to the dump node, 96 and 72 fins to vcm).
- The follower's NMOS pair had drains 70 mV apart with 200 nm loads. Fixed with
  100 nm loads and 48-fin pairs.
- The overlap charge of a 40 ps reset pulse at code 10 rose from 3 to 15 aC at
  tt with the dump node (0.13 ps of up current per mV of dump offset), though
  its worst over the corners fell (0.14 against 0.18 ps). Not fixed.
- The first trim (a base of 124 fins and 12 fins a code, 41 to 162 µA at tt)
  started above the need at N = 12 at tt, ff and ff_hot and at N = 14 at ff,
  because Kp rises at low frequencies and the bias gives 13% more current at
  ff. At ff the model bench ended N = 12 at code 0 with a count of 64. No
  binary law of 32 equal steps fits, because steps under 1/8 of the count at
  the least need reach 3.4 times the bottom code against the 3.6 needed.
  Super-binary weights (steps growing with the bit) still left an 11% step.
  Fixed with a 2-bit exponent on the source diode and a 3-bit mantissa
  (21 to 137 µA at tt, steps of 4.3 to 7.7%).
- The sink copy of 20 into 21 fins, set at 0.32 µA a fin, left dn 2.5 to 3.0%
  above up at code 0 once exponent 0 ran the fins at 0.08 µA (tb_cpprop_dc at
  tt, ss and ff). Fixed with 33 into 35 fins (−2.2 to +1.0% over codes 0, 10,
  16 and 31).
- The calibration's forced pulses move vcm. In the loop bench's forced deck
  with the bias's own vcm, started at vcm, vcm rose by 0.4 mV over five
  forced-up cycles and 0.5 mV more over six forced-down cycles at code 16 at
  tt, and by 1.6 and 5.2 mV at code 31 (1 ps development runs of the first
  forced deck, which had no settings and left vcm to the bias). During a lone
  pulse the pump returns its other side's current into vcm, and the up and
  down currents differ by their mismatch and by the compliance at the far
  vprop, so the divider (8 kΩ and 5 pF, 40 ns) integrates the difference,
  faster in the down window. Not fixed. Over 256 cycles vcm settles at a level
  of its own in each window, which the count does not cancel and the model
  does not hold. Extrapolated from the rates of the last cycles (not run), the
  two windows settle about 1.6 mV apart at code 16 at tt, about one count of
  51.

Phase buffer and spine tap
--------------------------

- The first tap (1/1, 3/3 and 1/1 fins an instance) was too weak for its
  segment. Duty drifted −1% a tap at tt, and at ss with doubled wire loads the
  pulse was lost by the third tap. Fixed by upsizing each stage.
- Equal p/n ratios in the two repeater stages cancelled only at tt. At ss the
  duty drifted −1.7% a tap, and −10% with doubled wire loads. Fixed by
  balancing each inverter on its own (5/4 and 13/10).
- The lane driver at p3/n2 put every lane 0.8% above the buffer's duty. Fixed
  at p4/n3.
- A buffer output stage of p40/n32 gave +1.9% duty, because the kit-sized first
  stage rises slowly into it. Fixed at p36/n40.

Phase spacing
-------------

- The spacing bench's operating point was not found at ss. With start
  asserted the ring holds ph0 near 0.5 V, and gmin and source stepping failed
  on the buffers and spine behind it, with KLU and the sparse solver
  alike. Node-set hints at the logic levels of the buffer outputs and
  lanes did not help. Fixed by holding the buffer outputs, the spine's segment
  nodes and the lanes at those levels as initial conditions, which the
  transient releases at its start, 0.3 ns before the ring starts.
- Under signoff the bench stopped after its first spacing run with no
  subcircuit tsp_ring, because signoff passes the netlists as one file of
  .include lines and the device list read only the files it was given. Fixed
  by following includes, and the list is now read before the first run.
- The first cut's spacing at ss was 6.57 ps over two seeds (3.5 ps σ). Runs
  with mismatch on one part at a time (4 seeds each) gave a spacing σ of
  2.77 ps from the ring, 1.59 ps from the sixteen buffers and 1.03 ps from the
  32 taps, against the plan's 0.5, 0.35 and 0.42 ps. One device at a time
  (10 mV, ss) moved a buffer's delay 0.76 ps through its 3-fin input NMOS and
  0.57 ps through its output PMOS, and a tap's 0.14 and 0.11 ps through one
  copy's input NMOS and output PMOS. The buffer was rebuilt as four stages of
  fanout about 3, each split into devices that draw their own offsets (1.10 to
  0.36 ps σ, tb_tap_mismatch), and the tap as eight copies with the four-copy
  total of fins (0.46 to 0.29 ps). The input stage still sets most of the
  buffer's spread, because the ring's slow edge makes its switching point
  matter, and its 3 fins allow no more than three devices a side without
  loading the ring further.
- Six tap copies (p3 n3, p9 n7, p3 n2) put the fall 12.6 ps behind the rise
  over four taps at ss, because the input stage's ratio moved from 1.25 to 1.
  Not used. Eight copies that alternate p3 n2 and p2 n2 keep the four-copy
  totals and gave 1.96 ps over four taps, about the four-copy tap's figure.
- The four-stage buffer loads the ring more than the two-stage one with the
  same input fins, because its first stage now switches a light load and the
  input's Miller charge grows. The ring's top fell from 4.70 to 4.55 GHz at ss
  (4.93 to 4.81 at tt, 5.30 to 5.18 at ff), still above the 4.5 GHz limit.
- Not fixed: the ring's own mismatch. With the new buffers and taps the
  spacing error at ss is 6.75 ps (2.48 ps σ) against 3 ps. Runs with mismatch
  on one group at a time (4 seeds at ss, commit 9a429f2's bench) gave a
  spacing σ of 2.46 ps (6.86 ps worst) from the ring's 32 starving sources
  alone (the l=40n devices on vbp and vbn), against 0.41 ps from its 32
  inverter devices, 0.39 ps from its 16 latch devices, 0.39 ps from its 8
  proportional legs, 0.55 ps from the sixteen buffers and 0.57 ps from the
  spine. The sources also move the period from 240.6 to 262.5 ps over the
  eight seeds. Everything but the sources adds up to about 1.05 ps σ, which
  at the present ratio of worst to σ (2.7) gives about 2.9 ps, so the sources'
  share must fall to about 0.3 ps, eight times less, and the rest leaves
  little margin.

Loop decks
----------

- The settling deck's operating point failed with NaN on every node. The tight
  tolerances (reltol 1e-4, vntol 1e-7) set for the phase integrator made the
  Newton steps fail; the defaults converge.
- With the reference low at time zero the cells' comparators start in
  evaluation, and a behavioural feedback edge at time zero put the PFD at a
  metastable point. Both clocks now start away from their edges with the
  reference high.
- With a step limit above 5 ps the transient stopped at the first comparator
  decision with a time step too small, in the full deck and in one cell alone.
  The default charge tolerance (1e-14 C) is coarse beside 0.15 fF nets. A
  charge tolerance of 1e-16 C lets the run take 10 ps steps.
- The kit inverters' extracted parasitics rang under trapezoidal integration
  and held the step near 2 ps. The decks now take the kit's CDL view.
- At ff the operating point of the oscillator deck was not found from zero
  (trouble at nbias), and node-set hints for the bias core and mirror helped
  only some runs. The decks now allow 1,000 iterations and source steps in the
  operating point (itl1, itl6) as well.
- At ff every oscillator run stopped 0.37 ns after the ring's start was
  released, with a time step too small at nbias, whatever the integration
  method and tolerances. A 1 ps step limit passes, so a failed oscillator run is
  tried again once with it.
- The first sign-off in CI ran the oscillator bench at ff into its 60-minute
  limit. Each oscillator run spent about 40 s in its operating point (the sparse
  solver tried 1,000 Newton iterations before gmin stepping), and each ff run
  that stopped at the ring's start was tried three more times before the 1 ps
  step. The oscillator runs now use KLU with the default iteration limit, which
  finds the same operating point to eight digits in about 8 s. They count edges
  from 0.8 to 1.8 ns instead of 1.2 to 3 ns, a stopped run is tried first with a
  2 ps step limit, and the dividers are checked at 1.1, 1.5 and 2 times the
  ring's top instead of eight steps.
- In the settling deck the pointer restore switches the cells' hold controls,
  and with trapezoidal integration the run stopped there with a time step too
  small at any step limit above 5 ps. Gear integration with a 10 ps limit passes.
  The oscillator runs use Gear too, after a top-band run at tt stopped the same
  way.
- The first settling run at tt wrote the trim before the pointer restore. The
  cold-start preset began at the third reference edge and closed the strong
  switches for one cycle, which pulled the free upper cell from 0 to 0.48 V.
  The loop slipped a cycle and was still 30 ps off after 190 ns. The restore now
  comes first and cancels the preset before it starts.
- At ss the settling run (band 2, trim code 7) ended 20.3 ps off after 45
  cycles, still falling from 22.5 ps at cycle 34. The loop is slower there
  (Kp 6.8 GHz/V at the lock point) and the run is too short for it. This is the
  first attempt at lock_every_corner; a longer run and the cells' short-pulse
  charge mismatch are the next steps.
- lock_typical, first attempt. The 45-cycle settling run at tt read 3.86 ps in
  the first sign-off and 2.73 ps after the oscillator runs were shortened, inside
  the 5 ps limit, but the phase error was still falling by 0.4 ps a cycle. A
  104-cycle run of the same deck outside signoff went on to −11.6 ps and was
  still moving by 0.07 ps a cycle, so the loop does not meet the limit. Two
  causes were found in the tuning cell, with the feedback fixed against the
  reference (PFD, both pumps, all eight cells, mirror and bias, logic
  co-simulated):

  * Before the pointer restore at the third reference edge the tuning cell is
    held, and its source gate pg sits at VDD. Once the cell is active, pg takes
    about 50 ns to come down to 0.38 V, as the replica loop with its 1.5 µA
    tails slews slowly. Until then the source is weak, the replica node and
    the idle node sit at 0 V, and the cell loses about 0.3 mV a cycle
    (150 nA). That drove the error from +9 ps at cycle 8 to +19 ps at
    cycle 18.
  * Once settled, with the feedback 1.4 ps early, the cell still gains
    0.035 mV a cycle (70 aC). The bleed gives 20 aC of it. The rest comes from
    the pulses, and the up switch's gate pulse is 1.6 ps longer than the down
    switch's (27.0 against 25.4 ps at tt). Cancelling it takes the feedback
    7 to 8 ps early (tb_cell_balance, with the controls held, gives 77 aC at
    zero phase error). The closed loop went further still (−11.6 ps), which is
    not explained yet.

  Tying the idle node to the replica node, which the replica loop holds at vc,
  changed neither drift by more than about 10%, so charge sharing on the idle
  node is not the main cause. The loop bench now refuses a lock figure from a run whose
  phase error moves by more than 1 ps over its last ten cycles. Still to do: an
  integral hold after a pointer write until the replica loop has settled, as
  after a restart, and a cell whose pulse charge balances to within about 1 ps
  of pump current.
- At ff the settling deck's operating point ended in NaN on every node under
  KLU, after a change of the fitted ring moved it slightly; the sparse solver
  with 1,000 iterations converges. It is now the first fallback of the settling
  run, and the second of the oscillator runs.
- The first fit of the behavioural ring failed on two oscillator points that
  are one state seen twice (a cell at vd adds almost no current). Such points
  are now averaged.

- The trim code came from a straight-line law clamped to 0 to 31, so a Kp
  outside the range got an end code silently (code 0 for a wanted 31 µA) and
  the settling run went on with the wrong proportional gain. The loop bench now
  measures the pump's up current at all 32 codes at the corner (one DC sweep)
  and takes the nearest code, and a wanted current outside the measured range
  fails the bench.
- At ss the first settling run with the new pump drifted from +3 ps to +25 ps
  over 55 cycles, 0.4 ps a cycle. The held cells had been started at their
  rails, and they leaked toward their resting levels (27 mV below VDD at ss)
  through the whole run, which the loop tracked as a frequency ramp because a
  cell near VDD still tunes. The bench now finds the resting levels of a held
  cell from an operating point at the corner and starts every held cell there,
  in its oscillator fits as in the settling run.
- The cell bench found no operating point at ss with the PFD enabled from time
  zero (node miss, KLU and the sparse solver). pump_en now rises 0.2 ns after
  the start, as the co-simulated controller's does. tb_cell_balance still
  enables it from time zero.
- The cell bench's charge scattered by up to 1 aC from cycle to cycle under the
  loop's options (chgtol=1e-16, 10 to 40 ps steps) and read up to 2.5 aC off a
  fine run. It takes chgtol=1e-17 at a 40 ps step limit, within 0.7 aC of runs
  at 2 ps with trtol=1 and chgtol=1e-17.
- With the cell clock taken from ref, one kit inverter on fb left fb 0.065 ps
  behind ref at the PFD (0.7 aC of pump charge). fb now drives two inverters in
  a row as well (0.014 ps).

- With the phase buffers in the oscillator runs, 4.0 GHz at tt fell at the very
  bottom of band 3, where the tuning cell's current is still nearly off. Three
  secant steps ended at 0.2954 V and 4.044 GHz, 44 MHz off, and the settling
  run would have started far from lock. The level search is now false position
  with the Illinois rule, to within 2 MHz in at most eight steps, and fails
  beyond 10 MHz; at tt it ends at 0.2489 V and 3.9992 GHz. Taking the same state
  as U of band 2 was searched once and not used, because L then sits active at
  VDD, where its current is not flat and its pump drains it, so the lock point
  is always taken in the lower half of a band.

- The cell bench's ring runs stopped at the ring's start with a time step too
  small at nbias at 2 and 4 ps step limits at tt, as at ff, so they take 1 ps
  from the start. Some charge runs stopped at fb's falling edge at one step
  limit and not another; the cause is not found, and fallback step limits
  cover it.
- The first CI run of the new loop bench failed in the unit tests, because a
  test expected the settling length as a literal 45 after the bench went to 70
  cycles. The test now takes the length from the bench.

- The loop bench cost about 36 CPU minutes a corner, 34 of them in the settling
  run (tt, 2,052 s, 56,772 time points of which 8,760 rejected, 156,807
  iterations). Raising the settling run's step limit from 10 ps to 20, 40 or
  100 ps stopped it with a time step too small at a feedback edge (2.50 to
  2.54 ns, the first one, and 10.55 ns at 20 ps), and so did ngspice's own
  truncation tolerance for the whole circuit (``set xtrtol=7``, at 26.58 ns),
  which it otherwise lowers to 1 because the deck holds XSPICE devices. The
  controller takes fb through an input bridge, and every stop was at an fb
  edge, where a failed stride could not be recovered at any smaller step. A
  feedback edge a quarter as steep (tanh gain 30) ran at 40 ps but moved the
  lock error by +2.55 ps, because the PFD then trips away from the mid level.
  The settling run now paces its steps with breakpoints every 10 ps over a
  window about each fb edge and takes a 40 ps limit between the windows. This
  cut the bench by about 11% at tt, not to the 20 CPU minutes a corner of its
  budget (loop bench outside signoff, schematics of 63839ad, one run a corner,
  settling runs side by side on eight cores). At ff the cell sweep of the model
  agreement had not ended when this was written.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Bench before, CPU min
       - Bench after, CPU min
       - Settling run after: time points, rejected, iterations
       - Lock error, spread, agreement after
       - The same in the sign-off of f02acf2
     * - tt
       - 36.7
       - 32.5
       - 45,664, 7,472, 134,283
       - 2.845 ps, 0.477 ps, 13.61%
       - 2.88 ps, 0.46 ps, 13.4%
     * - ss
       - 33.3 (analysis alone)
       - 30.8
       - 42,135, 6,370, 123,842
       - 3.518 ps, 0.249 ps, 9.12%
       - 3.48 ps, 0.24 ps, 8.8%
     * - ff
       - 41.4 (analysis alone)
       - 39.0 before the cell sweep
       - 49,470, 8,839, 148,489
       - 1.527 ps, 0.017 ps, not read
       - 1.50 ps, 0.03 ps, 12.5%

  Before, at tt, the settling run with the 10 ps limit took 2,052 s with
  56,772 time points, 8,760 rejected and 156,807 iterations, and the ring fits,
  trim, hold and cell sweep about 150 s more. At tt a 100 ps limit between the
  windows gave the same figures with 5% fewer iterations, and reltol 2e-3 with
  the 40 ps limit 15% fewer (lock error −0.055 ps, spread +0.023 ps, agreement
  +0.37 points), neither yet run at ss or ff.
- KLU from the sparse solver's operating point, handed over as node-set hints
  or as initial conditions on all 879 circuit nodes, found the operating point
  in 1,304 iterations but stopped at 10 ps with a time step too small at trim3,
  the first output edge of the controller. The settling run stays on the sparse
  solver, which spends about 210 s of the run at tt factoring and solving, where
  an earlier KLU run of the settling deck had spent about 80 s.
- A looser truncation tolerance did not hold the settling run's figures. With
  the paced steps, ``set xtrtol=7`` cut the run at tt by 28% but moved the phase
  error of every cycle by −0.05 to −0.27 ps against the 10 ps run, mostly a
  standing offset of about −0.2 ps, because the pumps' charge each cycle is
  integrated less exactly and the loop carries the error as static phase
  offset. xtrtol 3 halved the offset and still moved one cycle by 0.18 ps.
  reltol 2e-3 moved one cycle by 0.12 ps. With xtrtol 7, reltol 2e-3 and a
  100 ps limit together the run stopped at 0.63 ns with a time step too small,
  just after the first falling reference edge, which lies outside the pacing
  windows and reaches the controller through its clock bridge. The 100 ps limit
  between the windows alone gave the figures of the 40 ps limit to within
  0.001 ps, so the settling run now takes it and keeps ngspice's trtol of 1.
  The runs below are settling decks of the loop bench at tt outside signoff
  (schematics of 63839ad), each compared with the 10 ps run of the same
  schematics (lock error 2.883 ps, spread 0.458 ps, agreement 13.38%), with the
  agreement recomputed from that run's fits. Each ran on one thread with other
  runs on the machine. xtrtol 2 and xtrtol 3 with the 100 ps limit were stopped
  before their end and have no figures.

  .. list-table::
     :header-rows: 1

     * - Settling run
       - CPU s
       - Time points, rejected, iterations
       - Lock error, spread
       - Largest cycle change
       - Agreement
       - Within the check
     * - 40 ps limit (first cut)
       - 1,742
       - 45,664, 7,472, 134,283
       - −0.038 ps, +0.019 ps
       - 0.069 ps
       - +0.23
       - yes
     * - 100 ps limit
       - 1,706
       - 42,243, 7,425, 127,110
       - −0.038 ps, +0.019 ps
       - 0.069 ps
       - +0.23
       - yes
     * - reltol 2e-3, 40 ps
       - 1,538
       - 39,016, 5,624, 113,995
       - −0.055 ps, +0.023 ps
       - 0.121 ps
       - +0.37
       - no
     * - xtrtol 3, 40 ps
       - 1,529
       - 35,489, 4,548, 105,634
       - −0.119 ps, +0.025 ps
       - 0.178 ps
       - +0.87
       - no
     * - xtrtol 7, 40 ps
       - 1,289
       - 29,941, 2,898, 88,373
       - −0.204 ps, −0.003 ps
       - 0.269 ps
       - +0.69
       - no
     * - xtrtol 7, reltol 2e-3, 100 ps
       - 66
       - stopped at 0.63 ns
       -
       -
       -
       - no

  The check allows 0.1 ps on the lock error, the spread and every cycle, 1 point
  of agreement and 1 mV on every cell at the end of the run. Every run above
  ended with the cells within 0.008 mV of the 10 ps run.
- The model agreement's cell sweep took over 4 minutes at ff, against 10 to
  12 s at tt and ss. At ff KLU meets a singular matrix at the sweep's first
  level (20 mV, where every pump is past its compliance), gmin stepping and
  source stepping fail, and ngspice goes on to its transient operating point
  before the sparse fallback runs. A run of that deck under KLU had spent 3
  CPU minutes there when it was stopped. The sparse solver finds the
  operating point by gmin stepping and sweeps all 144 levels in 94 s (3,721
  iterations), and at tt it gives the same pump currents, compliance, trips
  and hold resistance as KLU, in 60 s against 11 s. The loop bench now runs
  the sweep on the sparse solver at every corner, once. The model bench's own
  cell sweep still takes KLU first and meets the same failure at ff.
- With the 100 ps limit and the sparse cell sweep the loop bench ran once a
  corner outside signoff (schematics of 63839ad), with the settling runs of the
  three corners side by side among other engineers' runs on eight cores. The
  settling run lost 6 to 8% of its time points and 4 to 5% of its iterations
  (3.6% at ff) against the 40 ps limit, and the lock error and spread moved by at most
  0.002 ps. Its CPU time rose all the same, because the same deck with the same
  counts took 2,028 s at tt in this run against 1,706 s in an earlier one, so
  on this shared machine a run's CPU time moves by up to 20% with the load, and
  the counts are the figures to compare. The bench still takes 35 to 45 CPU
  minutes a corner against its budget of about 20.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Bench, CPU min
       - Settling run: CPU s, time points, rejected, iterations
       - Cell sweep, CPU s
       - Lock error, spread, agreement
       - The same with the 40 ps limit
     * - tt
       - 37.1
       - 2,028, 42,243, 7,425, 127,110
       - 64
       - 2.845 ps, 0.477 ps, 13.61%
       - 2.845 ps, 0.477 ps, 13.61%
     * - ss
       - 35.5
       - 1,900, 39,394, 6,556, 118,240
       - 71
       - 3.518 ps, 0.250 ps, 9.12%
       - 3.518 ps, 0.249 ps, 9.12%
     * - ff
       - 44.2
       - 2,381, 46,582, 8,980, 143,182
       - 117
       - 1.529 ps, 0.015 ps, 12.74%
       - 1.527 ps, 0.017 ps, not read

- The forced case first set vprop to its forced state by a conductance from
  ground. Cr's charge then came through vcm, which jumped by 16 mV at the
  up setting and fell by 32 mV at the down setting and took tens of ns to
  return, and the cycles read up to 30% high (1.91 against 1.47 at code 16 at
  tt). Fixed by a conductance between vcm and vprop, with vcm held by a source
  in that deck.
- The phase at the end of the last forced-up cycle was read from edges after
  vprop had been set down, which read that cycle 1% low. Fixed with a 1 ns gap
  after the last cycle of each direction.
- The forced run stopped at 1.3 ns with a time step too small at nbias with a
  2 ps step limit. It runs at 1.5 ps.
- The settling run still costs far more than the loop bench's 20 CPU minutes
  a corner allow. Most of its points are set by truncation error where the PFD,
  the pumps and the cells switch at the reference edges, and about a fifth of
  them are rejected by the truncation-error check, none for want of Newton
  iterations. Every breakpoint of the pacing windows restarts the step at a
  tenth of the interval, and with 10 ps pacing the windows held about 170 of
  the 476 accepted points a cycle. Pacing every 20 ps took 10% of the points
  and 7% of the iterations out at tt, with the figures within 0.002 ps and
  0.02 points of the earlier ones, and 11% and 7.5% at ss. A fine run at tt
  (reltol 3e-4) put the lock error 0.067 ps above the bench's own, so looser
  truncation or charge tolerances, which move it the same way, have little of
  the 0.1 ps check left. The remaining levers are fewer devices at rest in the
  held cells and a step control in the windows that does not restart at every
  breakpoint (Loop bench, Solver settings of the settling run).
- With chgtol 1e-15 the settling run stopped at 0.63 ns with a time step too
  small, just after the first falling reference edge, where a looser
  truncation tolerance had stopped it before. It keeps chgtol 1e-16.

Locked run
----------

- The whole loop on transistors stopped at the ring's start with a time step
  too small at a 4 ps step limit. The phase buffers' 40-fin outputs drove only
  their wire loads, and a deck without buffers and dividers passed. Each output
  now drives the first spine tap, whose output and lane carry 10 fF each.
- It still stopped at fixed instants, at the restart's release with 4 ps and at
  0.56 ns with 2 ps, with every solver option tried. It runs at 1.5 ps, and at 1
  ps where 1.5 ps stops (ff).
- At the cell levels that the oscillator runs gave for 4.0 GHz, the ring ran at
  3.66 GHz inside the whole loop at tt (3.63 at ss, 3.69 at ff), so the run
  could not start in lock. The oscillator deck loaded each phase with two kit
  inverters, where the loop has two phase buffers (3.998 against 3.650 GHz for
  the same levels). With the buffers in the oscillator runs, each run
  needed trtol=1 to pass the ring's start at a 4 ps step limit and took about
  2.5 times as long, and the sign-off's oscillator bench at ff ran past its
  60 minutes. The oscillator runs therefore keep the kit inverters, and their
  frequencies stand about 9% above the loaded ring's. No oscillator row's
  verdict depends on it (range_low only improves, and 9% off the top bands
  still clears 4.5 GHz), but the locked run can't start in lock until the
  oscillator runs carry the buffers at an affordable cost.

- The first ``make locked`` at tt, with the oscillator runs carrying the phase
  buffers, stopped in the alignment run's operating point (transient operating
  point failed with a time step too small) at every step it tried. Its lock
  point was poor as well. With the buffers, 4.0 GHz falls at the very bottom of
  band 3 (3.980 GHz with cell 3 at vd), where cell 3's transconductor is nearly
  off and the tuning curve is flat, so three secant steps ended at 4.036 GHz.
  The band search should prefer the band that holds the target well inside its
  range and iterate to a tolerance.

- The first sign-off with the phase buffers in the oscillator runs stopped the
  loop bench at once at every corner (unknown subcircuit tsp_phbuf), because the
  loop bench's cell list in the sign-off configuration did not name it. It was
  added, and taken out again with the buffers.
- tb_cell_balance found no operating point at ss, with KLU or the sparse
  solver (time step too small at the reference node), where tt and ff run. Not
  fixed yet; its ss figure is missing from the datasheet.
- With the alignment folded into the long run, every step limit above 1.5 ps
  stopped with a time step too small within the first nanosecond at tt: at the
  ring's start (0.38 to 0.43 ns) with Gear at 3 and 5 ps and the trapezoidal
  rule at 2.5 and 3 ps (xmu 0.4 and 0.3), just after the probe's reference edge
  (0.72 and 0.78 ns) with 1.5 ps breakpoints over the start and a 4 ps limit
  under either method, and after the restart's release (0.91 ns) with the
  trapezoidal rule at 2 ps. The named node was the first free node of the deck
  in each case, so it tells nothing. The bench stays at 1.5 ps.
- A run that stops itself at the first fb edge (``stop when``, ``alter`` of the
  reference and ``resume``) works in ngspice, but it prints "simulation
  interrupted", which the shared run function takes as a failure. The bench
  holds the edge's time in the deck instead.
- The bench's earlier Gear setting at 1.5 ps, taken first as the fine
  reference, ran the ring 0.045% slow in the loop (3.9980 against 3.9998 GHz
  at tt), so its phase errors drifted 1.8 to 2.9 ps from the trapezoidal run's
  within two cycles. The reference is now the trapezoidal rule at half the step.
  Against the trapezoidal rule at 1 ps over the same two cycles, the bench's
  1.5 ps run is 0.31 and 0.40 ps off, above the 0.1 ps that its check allows,
  and a 1 ps bench would cost about half as much again.
- The alignment check first compared the held driver delay with the measured
  one within 1 ps. The integrator holds the time at which the edge has swept
  half its area, 0.77 ps past the mid-point at tt and 0.91 ps at ss, so the
  check sat at its edge while the reference was within 0.6 ps. It now checks
  the reference's first edge against the first fb edge plus one period.
- The bench's 1.5 ps run missed the check against the 0.75 ps run by 0.40 and
  0.55 ps at the first two comparisons (runs B150 and R075 at tt on eed651e,
  to 13.1 ns). 0.36 and 0.51 ps of it is the ring's drift. The trapezoidal
  rule's truncation error runs the ring 79 ppm slow at 1.5 ps, which builds up
  over the sixteen periods before the first comparison, while the PFD is still
  disabled. The held edges give a steady 0.04 ps and the interpolation at the
  crossings 0.01 ps. The drift goes with the square of the step (0.08 and
  0.14 ps at 1 ps, run T100), so only a smaller step removes it.
- trtol 1 (TR1) and reltol 1e-4 (RT4) at 1.5 ps gave the same steps and the
  same drift, because the truncation estimate still allows more than 1.5 ps.
  reltol 1e-4 cost 22% more iterations.
- Gear with maxord 3 (G3) ran exactly as Gear of order 2, because ngspice raises
  the order from 1 to 2 only. It rejected 2,257 of 12,746 points and ran the
  ring 0.05% slow, 2.2 and 3.5 ps off the fine run.
- Breakpoints every 0.25 ps around the first fb edge and the reference edges
  (PACE) stopped with a time step too small at 4.539 ns, the third breakpoint,
  because ngspice restarts at first order after each breakpoint with a step cut
  to a fraction of the gap. Pacing could not have helped anyway, because the
  drift builds up between the edges.
- reltol 1e-4 with a 3 ps limit (RT4L) stopped with a time step too small at
  0.379 ns, at the ring's start, like every limit above 1.5 ps before it.
- The CPU time of runs with equal points and iterations differed by a factor
  of two (B150 826 s, STATIC 407 s, factor and solve times halved as well),
  because the machine's load changed. Costs are compared by iterations.
- The deck drove 43 static inputs (controller outputs, trim, roles,
  div_sel) through kit inverters, 86 transistors. From ideal sources (STATIC)
  the steps and phase errors were the same. The bench takes ideal sources from
  53d3912, about 3.5% fewer loads by count. Over the whole bench on 53d3912
  the figures held at tt, ss and ff, and the phase errors moved by at most
  0.05 ps at tt but up to 0.23 ps at ff, in both directions, with the ring's
  period unchanged, which is the 1.5 ps run's own scatter.
- At 0.9 ps (T090) the first two phase errors came within 0.04 and 0.09 ps of
  the 0.75 ps run, for 37% more iterations than 1.5 ps. The 0.75 ps run is
  itself 0.07 and 0.10 ps off a 0.5 ps run (R050), as the square of the step
  predicts, and T090 is 0.11 and 0.19 ps off R050. Neither was run over the
  whole bench.
- Over the whole bench at tt on eed651e, the 1.5 ps run and the 0.75 ps run
  (``--reference``) gave the same counts, sign and power (within 0.02%), but
  phase errors 0.40 to 1.00 ps apart, growing over the ten cycles, and spurs
  of −90.84 and −76.93 dBc. Those spurs are 2 and 11 fs of periodic deviation
  on the VCO edges, the integration's own noise, so the spur's 1 dB comparison
  cannot tell the settings apart at this level. Not fixed. The check stands
  as the plan gives it, and the bench's rows stay pending.
- A whole bench at 0.9 ps at tt on the design of 3a9c3cb (the equal-current
  keepers), with only the step of SETTINGS changed in a scratch copy, ran while
  a CI run shared the machine: count error 0, sign 1, spur −78.88 dBc and
  1.484 mW, 55,321 points with 2 rejected, 3.99 iterations a point and 2,644
  CPU s for the locked run (45.5 CPU minutes for the bench). No 0.75 ps run of
  this design exists, so its phase errors are not compared yet.
- With the whole top level in the deck (tsp_top, its 32 taps in place of the
  eight first taps), the operating point failed under gmin and source
  stepping, node-set hints at the preset's levels for every repeater
  notwithstanding, because each repeater chain sat at its switching point.
  A spine supply that rose after the operating point (20 to 60 ps) let the
  runs of 98e192a through. With the resized phase buffers and eight-copy taps
  the operating point then left the PFD in a state from which the first step
  failed (at 10 fs, on the up path's arming node). Fixed by holding the phase
  buffers' outputs, the divider's buffer, the dummies and every node of the
  spine at the preset's levels as initial conditions, which the transient
  releases at its start, as the spacing bench does. The supply is up from the
  start again.
- With those levels held the operating point is found, but the run at tt
  stops at 0.353 ns, at the ring's first edges after the preset's release,
  with a time step too small (on ref, the PFD's clear and fb, under the
  trapezoidal rule at 1.5 ps and 1 ps and under Gear at 1 ps alike). Holding
  only the loop's buffer outputs, with the spine's supply up from the start
  or rising after the operating point, stopped the first step on fb.
- The cause was KLU, not the circuit. We ran the bench's deck of 4b7cb2c at
  tt directly in ngspice. Under KLU it took 70 Newton iterations a point
  from its start, well before the ring ran, and stopped at 0.354 ns (693
  points with 150 rejected, 48,362 iterations, 874 s of analysis). A 40 ps
  run with a 0.8 ps limit stopped at its first step (4 fs, on ref). The same
  40 ps ran through under KLU with the pump enable's behavioural source made
  a constant (68 points, 7.4 iterations a point), and under the sparse solver
  with the deck unchanged (62 points, none rejected, 2.0 iterations a point).
  Why KLU loses convergence on this matrix was not found. The locked bench
  now runs the sparse solver in every attempt. The deck then ran to 2 ns at
  tt with the ring at 4 GHz and every lane toggling (1,387 points with 4
  rejected, 3.74 iterations a point, 112 s of analysis, 95 s of it in device
  loads).
- The whole bench at tt on cc6ccaa then passed: count 0, sign 1, spur
  −90.90 dBc and 4.592 mW, its locked run 33,220 points (4 rejected) at 4.16
  iterations a point in 3,089 CPU s. Whether the 13.44 iterations a point of
  98e192a at tt came from KLU as well is not known, because that design was
  not rerun.
- The spine raised the Newton iterations a point of the 1.5 ps run from
  about 3.7 to 6.39 at ss and from about 4.1 to 13.44 at tt (98e192a, with
  the spine's supply rising after the operating point), so the locked run
  took 2,888 CPU s at ss and 6,344 at tt, against 1,385 and 1,498 s on
  53d3912. Why tt needs twice the iterations of ss was not found. The
  figures held: count 0 and sign 1 at both, spur −88.3 dBc at tt and −85.1 at
  ss, and 4.42 mW at tt for loop, buffers and spine together. The bench stays
  outside CI.

Controller and co-simulation
----------------------------

- The first reference monitor compared a reference toggle across clk_fb
  cycles. A divider slower than the reference saw two edges as none, and the
  synchroniser filling after reset looked like missing edges, so it declared
  false losses. It now samples a 3-bit Gray count of reference edges on the
  falling edge of clk_fb and counts nothing until the synchroniser is filled.
- A one-edge dropout in lock raised no miss, because DN stays on for a whole
  period, slows the ring, and the next reference edge resets the PFD before the
  divider edge can report it. The monitor's missing edge now counts as a miss
  while locked and for 16 cycles after lock is lost to wide.
- Calibration stopped itself: the forced frequency offset slips the divider
  against the reference, which looked like missing edges. Only a declared loss
  stops the search now.
- Hold never ended after a loss out of lock, because with the ring off
  frequency the missing edges recurred and 8 good edges never came. Only a
  declared loss restarts the count now.
- A false lock-up in band 7 came right after the restart, because the first
  count window spanned the restart, while the divider is held. The first
  window now opens 8 cycles into acquisition.
- An Icarus ``rst_n`` initialised to 0 in its declaration never fired the
  asynchronous resets, so with clk_fb stopped the clk_fb-side logic stayed
  unknown. Both Icarus benches drive ``rst_n`` from x to 0.
- With the sequencer in, the settling run's PFD was held in reset until the
  start-locked write and released just after a reference edge. With the
  feedback 50 ps late, its edge came after the release and was taken as the
  first of a new pair, so DN stayed on for a whole period and the loop slipped.
  The settling run now starts with the feedback 50 ps early.
- vlnggen's shim builds bit masks from a 32-bit int, so a port wider than 32
  bits is corrupted. The wrapper therefore has ports of at most 8 bits (fifteen now),
  and the build checks their order.
- vlnggen names its output after the first ``.v`` source and finds none among
  ``.sv`` files, and ngspice exits 0 when Verilator fails. The build renames the
  object and checks that it exists.
- With 10 ps bridge ramps the transient stopped at the first output edge
  (timestep too small in the kit inverter). Fixed with 5 ps ramps.
- With the extra inversion in the wrapper every output was high for 16 ps at
  time zero, because d_cosim outputs start at zero. The inversion moved into the
  ``dac_bridge`` levels.
- Verilator saw no falling edge on an ``rst_n`` that is low from time zero, so the
  reset waited for the first clock. Fixed with ``--x-initial-edge``.
- The preset asserted during reset pulled a loop that starts from stored cell
  levels to the rails before it could run. The preset now starts after the
  reset is released, and a pointer write with bit 7 set restores a pointer with
  the pair left free.

Loop model
----------

- Cold lock is set by the slow pole, not by the slew. With the first cut's
  gains at N = 12 the slew ended by 0.56 µs but left about 1.7 ns of phase
  error, which decays with a time constant of about 0.4 µs, so 5 ps came only
  at 2.9 µs, over the 2 µs limit (model, synthetic bands centred on 3.75 GHz).
  A higher K_I where peaking allows, or a start nearer the target, is still to
  be chosen.
- Keepers and hold ramps ran during the 12 cycles of integral hold after a
  restart in the first version of the model, moving the pair by about 0.12 mV.
  They now stop whenever the integral pumps are off.
- The model could stall on a guard event whose time had passed. Only events
  ahead are scheduled now.
- The random jitter estimate at ss reads 14.9 ps rms from 100 kHz to 125 MHz
  against 4 ps (bench/jitter.py at ss on commit eed5981, loop parameters of
  tests/cases/jitter_loop_ss.json from the sign-off of 4c6ea75). This is the
  first attempt at the jitter row. Three terms set it: the summed current at
  9.7 ps (8.6 ps of it from the bias core's devices through the mirror's nbias
  copies, 3.4 ps from the mirror, 1.3 ps from the transconductors), vcm at
  9.4 ps (the idle proportional pump steers both of its currents of about
  72 µA into vcm, an 8 kΩ node with 5 pF, so their noise reaches vprop at full
  gain below about 4.6 MHz), and the ring at 5.8 ps (about 0.1 mW, where the
  plan's budget of 2.2 ps assumes 1.5 mW). The fixes are an idle path that
  keeps the pump's currents out of vcm, a filter on nbias at the mirror, and
  a ring with several times its current, whose bands must then be centred
  again.
- Charge kicks of 2 ps stopped the 1 ps trapezoidal ring run with a time step
  too small at the start of a kick. Kicks of 3 ps pass at 1 ps and keep the
  jitter bench off its 0.5 ps fallback, which cost 237 s.
- With both cell pumps turned on at a DC point for the pump noise, the cell's
  idle node floated and its balance amplifier railed the source gate (−7.3 µA
  net). The noise deck holds the source gate at its pump-off level (0.341 V at
  ss), which leaves 0.022 µA net.
- The first jitter tests caught no factor of 2, because pytest.approx's default
  absolute tolerance of 1e-12 passes any two values in seconds or A²/Hz. The
  tests now compare with relative tolerances only.
- Jitter, second attempt: the proportional pump's idle path (see Proportional
  pump) took the vcm term from 9.4 to 0.71 ps and the estimate at ss from 14.9
  to 11.6 ps on the same loop parameters. On the flat-ended cell with its own
  measured parameters (model bench at ss in the sign-off of f02acf2) the
  estimate is 14.8 ps: the summed current 13.4 ps, up from 9.7 ps, because the
  cell's current now comes through replicas and ladders of its own, the ring
  5.7 ps, the mirror's vbn branch 2.4 ps and vcm 0.78 ps. The next attempt
  filters nbias at the mirror, quiets the cells' replica bias and raises the
  ring's current.
- Cold lock, first attempt with measured parameters (model bench runs on the
  schematics of 3b54412): 4.56 µs at tt and 8.32 µs at ss (N = 12), and none
  within 10 µs at ff (N = 16), against 2 µs; 4.33, 6.82 and at least 10.3 µs in
  the sign-off of f02acf2. Acquisition runs at trim 16, where
  K_P is about twice its calibrated value, and mostly with one cell tuning, so
  the slow pole's time constant K_P/K_I is about 0.4 µs and a residual error of
  about 0.5 ns takes about 2 µs to fall to 5 ps. At ff mid-scale lies on the
  target at N = 16 and both active cells start in their flat zones, so the
  integral path has no gain and a static error of 9.5 ps stays. A preset that
  places the active pair at its knees, or a higher K_I during acquisition, is
  still to be chosen.
- The model bench read a static up current of 32 µA against a 10.6 µA sink at
  tt, because a static up state pulls the pump's balance loop off. The bench
  takes the pulse up current as the lesser of the static up current and the
  sink's.
- The model bench's cell sweep found no operating point from 0 V at ff with
  either solver. It starts at 20 mV, with the sparse solver as fallback.
- The model bench's PFD run at ff stopped with a time step too small under
  trapezoidal integration at 5 ps and under KLU at 2 ps, and its 0.5 ps
  fallback cost 175 s. It runs under Gear with the sparse solver and a 1e-17 C
  charge tolerance at a 10 ps step (16 s, the reset pulse within 0.1 ps of a
  1 ps trapezoidal run at tt and ff). The comparator run took the same fix.
- The loop bench's agreement first took the loop as closed at the first edge,
  because vprop drifts about 3 mV as vcm settles, and then a switching kick at
  edge 4 (36.2%). The model now starts at the first edge across which vprop
  steps by more than 0.5 mV, with the ring's offset from the last open-loop
  period.
- A cold lock that did not lock within its run stopped the model bench, so a
  corner where the loop stays unlocked gave no figure. The run's length is now
  printed as a lower bound of the lock time, which fails its row.
- The model held parked cells at the rails while the cell holds them at its
  own hold levels (0.81 and 0.19 of VDD). The model now takes the held cells'
  resting levels from the model bench (loop_hold).
- move_hit, first attempt with measured parameters: at ss seed 2 of the 1 ms
  lock gives 36.7 ps with the holds at the rails and 51.3 ps at the measured
  hold levels, against 25 ps (model on the parameters of the model bench run at
  ss, schematics of 3b54412; 52.0 ps in the sign-off of f02acf2, where tt gives
  11.1 ps and ff 0.05 ps). The pair's split collapsed over 185 µs, from
  about 0.25 V after a move to L 0.37 V against U 0.39 V, so the up move
  latched an L inside its linear span and its hold ramp moved the ring. The
  keepers are enabled only while L is below Vu and U above Vd, and with Vu and
  Vd now 0.14·VDD apart that needs a split under about 0.1 V, so nothing held
  the split against the cells' pump mismatch (about 0.8 µA between one cell's
  up and down currents in that seed). The keepers need an enable that stands
  for both cells inside their linear spans, from thresholds at the knees, as
  the plan's rule for a parked cell's keeper already asks.

- The model took the proportional path as one straight line, Kp at N = 16's
  lock point from ±40 mV. The ring's proportional legs leave their linear
  range past about 40 mV, so at tt (N = 16) the slope falls from 9.8 GHz/V
  about vcm to 6.3 GHz/V between 40 and 80 mV and 3.4 GHz/V past 80 mV, and
  at ss from 6.4 to 4.3 and 2.5 GHz/V. Kp also differs with N (10.85, 9.80
  and 9.45 GHz/V at N = 12, 16 and 18 at tt). The line over-counted the
  calibration, whose pulses take vprop 50 to 80 mV from vcm, so the model
  chose code 3 at tt N = 16 where the bent path needs code 4, and it took
  N = 12's K_P with N = 16's Kp. The model bench now measures F(vprop) at
  each N's lock point on seven points over ±0.16 V, and the model integrates
  that table in the proportional path, the calibration, cold lock and relock,
  with Kp_N as its slope at vcm for bandwidth and peaking (model bench runs
  at tt, ss and ff of commit 4ff49b4, transistors for the tables).
- A calibration that ended in cal_fail gave a bandwidth that looked like any
  other. The model bench now prints cal_failures, the count of cases of N and
  cell state whose calibration failed, against a row of at most 0.
- Seven separate ring runs for each N's table would have cost 4 to 14 CPU
  minutes a corner (21 runs of 11 to 40 s), because the ring's operating
  point fails under KLU at some currents and each failed attempt costs about
  10 s. One run a N steps vprop through the offsets after the ring's usual
  start. It read 4.3615 and 3.5779 GHz at ±40 mV at tt N = 16, against 4.3616
  and 3.5778 GHz from separate runs.
- The first staircase held every offset for 1 ns and failed at ff N = 12,
  where the ring slows to 1.70 GHz at −80 mV and 0.99 GHz at −160 mV, so its
  0.8 ns count saw one edge. The two lowest offsets are now held 1.5 and 2 ns
  (9.3 ns a run, 32 to 44 s of CPU).
- A ring run whose operating point failed under KLU fell back to a 0.5 ps
  step, which doubled its cost (97 to 122 s at ss N = 18) without mending the
  operating point, which the sparse solver finds. The model bench's ring runs
  now try the sparse solver at the same 1 ps step first.
- In a locked loop vprop cannot pass vcm ± Icp_p·R, which is K_P/Kp_N (about
  85 mV at tt, 130 mV at ss and 59 mV at ff for N = 16), and with pulses
  under half a period it stays under about two thirds of that. A phase or
  frequency step in the loop bench therefore cannot drive vprop past ±80 mV
  at tt or ff, and at ss only with errors near half a period. The bend is
  reached in calibration and in acquisition with cycle slips, which only the
  model runs.
- The model bench's cell sweep at ff spent 11 to 14 CPU minutes, most of it
  in KLU's failing operating point before the sparse solver, so the bench
  cost about 21 CPU minutes at ff. The sweep now takes the sparse solver
  alone, as the loop bench's sweep already did. It costs 66 and 67 s at tt
  and ss against 11 and 12 s under KLU, with the same cell figures to the
  printed digit (model bench runs on 2783327 and 4ff49b4).

- Attempts built on a branch and not merged (commit 53e4b25 and its
  sign-off run, with every bench at every corner). They are recorded here
  because the integration missed the settling row at ff: the settling run's
  phase error still moved 1.07 ps over its last ten cycles against
  settle_spread's 1 ps, so the lock error it printed is no settled figure,
  while tt and ss gave 2.86 and 1.34 ps with spreads of 0.60 and 0.24 ps
  (transistors with behavioural ring and dividers, loop bench). The model
  figures below are from the model bench of the same run, the cell figures
  from its cell bench (transistors). The changes, each first checked by its
  own block and model bench runs:

  - Cold lock, second attempt: the trim re-centred (4.3 to 96 µA at tt, code 16
    at the calibrated current) and a knee after the cold preset that pumps U
    up to its bottom knee with L held, then L down to its top knee, through
    forced pulses on the integral outputs. Third attempt: an acquisition gear
    in tsp_bias (15 of the nint diode's 29 fins), on from reset release until
    the first lock, which raises the cells' pumps 1.69, 1.45 and 1.83 times at
    tt, ss and ff. The sign-off run gave cold lock 1180, 2160 and 1740 ns, so
    it stays missed at ss only.
  - move_hit, second attempt: a flat flag in each cell from current
    comparisons on the transconductor's nodes, and keepers of 22 MΩ·kres set
    from it (the differential keeper while neither cell is flat, a parked
    cell's own keeper otherwise). It met move_hit at every corner (0.06, 0.05
    and 0.05 ps) but, with resistive keepers, held a static phase error of 4
    to 6 ps at ff with L near its top knee, so relock at ff, N = 16, both cells
    tuning, never ended. Third attempt: the differential keeper only inside
    the comparators' window as well, which gave relock 184, 216 and 184 ns and
    move_hit 0.06, 66 and 0.05 ps. Keepers of equal currents from one bias are
    the next step.
  - Jitter, third attempt: the ring at twelve times its current with its bands
    kept in place and an RC filter on the mirror's nbias copies (12.8 ps at ss).
    Fourth attempt: the cells' transconductors and the summing mirror at 24
    times their current (4.2 mA more at ss), a bypass of the nbias filter while
    restart is high, and the knee ladder at an eighth of its resistance. The
    sign-off run gave 3.60 ps at ss (summed current 2.63, ring 1.79, mirror
    vbn 1.30, vcm 0.77, R 0.69, pumps 0.29 and 0.07, PFD 0.14 ps), which meets
    the row.
  - With forced pulses on the integral outputs the tuning cell's net charge at
    ss reached 21.2 aC; CK at 3.3 fF brought it to 18.6 aC.

  Every osc, cell and model row other than those named was met in that run.

  Design failures met on the way, each mended on the branch:

  - The model took the keepers as constant currents, while the cell's are
    resistors, which leave a common current (VDD − vL − vU)/R on a pair tuning
    together. The model now takes them as resistors.
  - With the flat flag in every cell the model bench's cell sweep at ff found no
    operating point; 1 GΩ to ground on each comparison node fixed it.
  - A first knee left the held cells off their rails, and they moved 49.5 mV in
    a 5 µs loss; they are now marked as ramping, so their holds stop with the
    pumps.
  - A loss before the first lock left the gear set in hold, which failed the
    logic bench's loss-after-move cases; the gear is now cleared in hold.
  - The controller's co-simulation deck stopped with a time step too small where
    the gear and the preset switch on the same edge; it now runs on KLU.
  - After the 24-fold scaling the nbias filter's 2 MΩ gave 23% of the summed
    current's noise and the knee ladder about 10%; 48 MΩ and a ladder of an
    eighth of its resistance mended both.
  - The filter's bypass on ``preset`` left the base current 93% low when the
    loop started, because preset lasts only 64 ns; it follows ``restart``.
  - The jitter bench's pump deck measured the parked cell of the pair, whose
    balance amplifier rails; it now takes the pair's tuning cell.

- move_hit, fourth attempt, not merged: keepers of equal currents from one
  reference in tsp_bias (a long nbias copy into a kp diode of six keeper
  sources, and a kn diode fed by one keeper source), 11.2 nA up and 11.8 nA
  down at ss and 13.5 and 14.4 nA at ff, with a keeper source and sink of 1 µm
  behind one switch each. The logic sets bup for L and bdn for U whenever the
  pumps run, outside presets, writes and the holdoff after a move, and each
  cell decides from flags on its own transconductor: a knee flag (a pu copy
  against a gb copy at the top, a pm copy against a gk copy at the bottom)
  raises a pair line kf shared by the eight cells, and a park flag deeper in
  the flat zone keeps a parked cell's own keeper. Both keepers run while kf
  is low, and once one cell is past its knee only a parked cell keeps its
  keeper. The cell grows from 168 to 187 transistors, four more sit in the
  bias, and the sixteen 35 MΩ resistors (about 0.011 mm²) are gone.

  Figures (schematics of af66001, transistors for the parameters, model for
  the loop figures):

  - Model bench: move_hit 0.69 and 0.05 ps at ss and ff (52.0 and 0.05 ps in
    the sign-off of f02acf2), relock 308 and 268 ns, and 200 ns at ff with
    N = 16 and both cells tuning, which the resistive keepers of the second
    attempt never relocked. At tt, with the sweep in two halves (below),
    relock 232 to 264 ns, bandwidth 10.4 to 11.8 MHz and peaking 1.11 dB;
    the run stopped during its long lock, so move_hit at tt has no figure.
  - Cell bench: every row met at every corner (charge 19.2 aC at ss the
    largest, release 101.0 to 101.9%, pump 11.12 µA at ss, park 0.082 MHz at
    ss).
  - Loop bench, outside signoff: at ff lock error 1.53 ps, spread 0.015 ps and
    agreement 9.75% on this cell; at ss 3.89 ps, 0.283 ps and 10.7% on an
    earlier version of it (ff5f7b4, before the one switch on vc). Not run at
    tt.

  It is not merged because its cell sweep, which both the model bench and the
  loop bench run, costs 534 to 628 CPU s a corner against 66 s, with about 90
  Newton iterations a point, and because the loop bench has not run on the
  final cell at tt and ss. The attempt's commits are the second parent of
  merge 0d9f048 (``git diff 0d9f048^1 0d9f048^2``).

  Design failures met on the way:

  - The first flags drove the keeper switches straight from the comparison
    nodes. 10 nA passes a switch at 0.1 V of overdrive, so the top park keeper
    came on at 0.465 V at ss, which is 0.7 of VDD, where the cell bench's
    tuning L sits. An inverter after the comparison fixed it (0.525 V).
  - With the bup switch in series with the top knee comparison's gb copy, the
    switch degenerated the copy and the flag moved from the 0.485 V aimed at
    to 0.585 V at tt. A pull-up on bup outside L replaced the series switch.
  - Series switches between a keeper source and vc left nodes between two off
    devices, with pA of leak at 0 °C. The cell bench at ff and the loop bench's
    ring fit at ff (ff5f7b4) found no operating point. Each keeper now has one
    switch on vc, set by an AOI gate of bup or bdn and the flags, with its source at
    the rail, which holds the node between them.
  - Parallel rvt switches of 40 nm leaked 0.23 nA into a lone tuning L at ss
    and took its charge at 0.3 of VDD to 20.04 aC. The one switch on vc is rvt
    at 200 nm (about 0.03 nA at ss), 19.2 aC.
  - The model bench's cell sweep found no operating point at 0.54 V at tt,
    where the top park comparisons of the five cells forced to the swept
    level sit at mid-rail together, after about 20 CPU minutes. An operating
    point found there afresh converged after one round of gmin stepping, and
    sweeps down from VDD or up from 0.52 V crossed the level, so the failure
    lies in the Newton path of the long sweep up from 20 mV, in which the
    bias dropped out. The sweep was split into two halves that meet at
    mid-swing, each from its own operating point, which mends the failure but
    not the cost of about 90 iterations a point. The flags' sharp transitions
    are the likely cause, so flags with a defined gain through their switching
    point are the next step.

- move_hit, fifth attempt: the fourth attempt's keepers of equal currents
  and flags, with every node of the keepers given a defined level and gain at
  DC. The fourth attempt's sweep was priced first (schematics of af66001,
  model bench sweep alone, sparse solver, 1000 Newton iterations before gmin
  stepping). At tt the half up from 20 mV took 311 s of CPU and 6,518
  iterations for 67 points and the half down from VDD 275 s and 6,169; at ff
  the lower half took 415 s and 9,975 iterations, and the upper half stopped
  after 22 points with an error, 47,809 iterations and 1,601 s in. A point
  away from a flag takes about 4 iterations, each half's operating point
  about 1,950, and every flag that switched within one 5 mV step a round of
  gmin stepping of 1,000 to 2,000 more. One-cell sweeps at tt (one cell with
  the bias, its pair line loaded as in the bench, outside the benches) showed
  where: 4,883 iterations with the keeper L against 1,880 for main's cell,
  and 1,907 once the pair line's flag switches were tied off. The pair line
  was a wired OR of the knee flags against 10 nA sinks, so it went from rail
  to rail within a millivolt of its flag, and the inverter and AOI gate after
  it switched within one step as well.

  The keepers are now steered in current. Each keeper is a 1 µm mirror of a
  diode of two fins, fed by two tails of two kn units. The pair tail is
  steered between the diode (gate vd) and VDD (gate kf, eight fins), the park
  tail between the diode (vd for L, vu for U, two fins) and VDD (npt or npb),
  and bup or bdn low pulls the diode to VDD. U's diode feeds an nmos diode
  through a pmos copy. The pair line kf is a 1 µm diode in every cell,
  so that kf follows the log of the flag current, with a 4 µm bleed to
  ground. Each diode has a 4 µm bleed toward its rail, so that it has a level
  when no tail feeds it (two fins on L's, one on each of U's two, which keeps
  the two keepers within 7% of each other). The knee and park comparisons are
  those of the fourth attempt, except that npb, with 10 and 2 fins, has a
  1 µm load diode. No logic gate or switch is left between a flag and a
  keeper. The cell has 190 transistors (187 in the fourth attempt, 168 with
  the 35 MΩ keepers).

  Figures (schematics of 67db51d; model bench as of 07cf24f, cell and
  loop benches as of 67db51d; transistors for the parameters and the loop
  bench, model for the loop figures):

  - Model bench's cell sweep, two halves on the sparse solver: 2,131, 2,585
    and 4,576 iterations for 137, 130 and 144 points at tt, ss and ff (16,
    20 and 32 a point), against 12,687 at tt before, and 87, 109 and 139 s
    of CPU on a machine busier than at the earlier 586 s; the sweep alone
    took 56, 72 and 99 s for the same iterations. Each half's operating
    point takes 500 to 1,400 of them, and gmin stepping runs there and
    nowhere else, except once in the lower half at ff. The loop bench's own
    sweep, which keeps 1000 iterations for its first Newton run, took 52.6,
    108.6 and 147.6 s.
  - Model bench: move_hit 0.058, 1.37 and 0.052 ps at tt, ss and ff; relock
    264, 296 and 260 ns, and 196 ns at ff with N = 16 and both cells tuning;
    bandwidth 10.56 to 11.78, 11.15 to 12.94 and 9.77 to 11.83 MHz; peaking
    1.11, 0.77 and 1.55 dB; cal_failures 0 at every corner; cold lock 3052,
    4924 and 10,320 ns and jitter 14.42 ps at ss, as before. The bench took
    291 + 86, 284 + 85 (with the jitter runs on top) and 337 + 86 s of CPU
    (ngspice + model).
  - Cell bench: every row met at every corner (charge 14.17, 19.36 and
    8.23 aC, release 101.1, 100.6 and 101.6%, pump 12.83, 11.11 and
    14.79 µA, park 0.0071, 0.082 and 0.0028 MHz), in 253, 419 and 292 s of
    CPU.
  - Loop bench, outside signoff: lock error 2.64, 3.69 and 1.71 ps, spread
    0.436, 0.269 and 0.011 ps, agreement 13.70, 9.94 and 9.64% at tt, ss and
    ff, in 1,821, 1,687 and 1,834 s of ngspice CPU.

  Design failures met on the way, from one-cell sweeps outside the benches
  unless a bench is named:

  - A pair line of diodes alone did not help: the inverter after kf and the
    AOI's stacked nodes still turned over within one step and took gmin
    stepping at 0.525 V at tt (7,222 iterations). Steering the tails in
    current with kf itself removed them.
  - The park tail first shared the pair tail's steering pair with kf, which
    also rises past the knee, so the up keeper never went off between its
    flags. Each keeper has a tail for each flag.
  - The diodes had no bleed at first. At ff (0 °C) a diode without current
    leaves its node with no path but leakage, and the sweep stopped at 0.435
    to 0.48 V after 39,000 to 42,000 iterations. 10 MΩ test resistors on the
    diodes mended it, and the bleeds replaced them.
  - With the bleeds, the bare bottom park comparison switched its tail within
    one step, so U's two diodes jumped to their rails and took gmin stepping
    at 0.160 and 0.165 V at tt. A long load diode on npb spreads the switching
    over about 15 mV, and U's park tail is steered against vu, because npb now
    stays above about 0.18 V.
  - With one bleed on each diode, U's keeper (two diodes in its path) was 23%
    weaker than L's (6.7 against 8.7 nA at tt); L's bleed has two fins.
  - The model bench's sweep first left the first Newton run after the default
    100 iterations, which saved about 900 iterations a half at ss, but at ff
    the operating point was then not found after 742 s of gmin and source
    stepping. It now stops that run after 300, which found the operating point
    at every corner with about 700 fewer iterations a half at ss and ff than
    the 1000 that the loop bench's sweep keeps, and gave the same figures.

Crossings
---------

The first run of ``make crossings`` (commit 9c20a4e, schematics of 79a3cbd,
before the storage cell's second revision) found these.

- The tuning cell's net charge at ss_cold was −36.0 aC a cycle with L at
  0.333 V (13.2 at 0.200 V, −20.4 at 0.465 V), against 20. The cause is
  probably the one-fin transmission gates' overdrive at mid-swing with a slow,
  cold threshold at 0.665 V. No run isolated it.
- At ff_hot nint was 10.22 µA at div_sel 2 (5 to 8% below its aim over the
  codes), so the settled pump current was 9.92 µA against 11. The beta
  multiplier's current falls as its resistor grows with kres.
- The proportional pump gave 154.2 µA at code 31 at ss_cold with an ideal
  10 µA nbias, below the plan's 160 µA top. The real bias gives 10.7 µA there,
  which should bring it to about 165 µA. No loop run has checked this.
- The PFD's static offset was −1.13 ps at ss_cold and −1.41 ps at ff_hot,
  against the plan's 1 ps. It is −1.21 ps at tt, so the crossings are not its
  cause.
- cell_park read 274 MHz at ss_cold and 225 MHz at ff_hot, the same miss as
  at the design corners.
- tb_mirror_step and tb_ring_start print an error line when a measurement
  finds no crossing, and the first runner took it for a failed run. These
  decks preset the values concerned, so the runner now counts such lines and
  shows them in its summary.

The second run of ``make crossings`` (schematics of 0a37904, with the
flat-ended cell and the pump's dump node) found the tuning cell's charge at
ss_cold at −39.0 aC a cycle at mid level (16.9 at 0.3 and −26.2 at 0.7 of
VDD) against 20, still a miss, and the same PFD offset and top pump code. The
other crossing misses of the first run are gone (nint is 12.5 µA at ff_hot,
cell_park 0.16 MHz there). The crossing runner's rules for the cell's current
still read the first cell's 20 µA and a strict rise, and were brought to the
flat-ended cell (8.0 µA at tt within 30%, no fall over 1 pA).

Doubled wire loads
------------------

One ``make -j3 wire2`` on the design of 4e08ef2 (the oscillator, cell, loop and
model benches at each design corner with kwire = 2) found these. The margins
are in the datasheet (Margins with doubled wire loads).

- range_high misses at every corner: the top band ends at 4.01 GHz at tt,
  3.73 at ss and 4.43 at ff. Doubling the wire load slows the ring by 16 to
  21% at the same cell current (0.81 at tt, 0.79 to 0.80 at ss, 0.83 at ff).
  Three more runs of the oscillator bench at tt with kwire = 2, each on a copy
  of the netlists with one block's wire loads written at kwire 1 (outside the
  project's flow, about 5.5 CPU minutes each), split the fall of the top band
  from 4.93 to 4.01 GHz. The phase buffers' wire loads give 70% of it (4.66 GHz
  with theirs at kwire 1), the ring's own 22% (4.22 GHz) and the mirror's none
  (4.01 GHz). Each phase net carries the wire of the ring's port and of the
  inputs of its two phase buffers, so two thirds of its estimated wire comes
  from the buffers. The bands were centred at kwire 1 with the top band only
  4 to 18% above 4.5 GHz (0.20 GHz at ss).
- The same slowdown leaves the loop bench with no band that holds 4.0 GHz at
  ss (band 7 spans 3.49 to 3.73 GHz), and stops the model bench at every
  corner, because the ring with every cell high and vprop at vcm does not
  reach N = 18's 4.5 GHz (4.07 GHz at tt, 4.49 at ff) or, at ss, N = 16's
  4.0 GHz (3.78), so no model row has a figure at kwire 2.
- Moving the bands cannot cover both cases as the ring stands. At ss the bands
  span 1.66 to 1, and covering 3.0 GHz at kwire 1 with 4.5 GHz at kwire 2 needs
  1.89 to 1 there. The design would need phase nets that depend less on their
  wire. Scaling the ring's delay, latch and proportional-leg devices and the
  mirror's starving copies up together, about three times, would cut the
  wire's share of each net to about a third and bring kwire 2 to about 0.92 of
  kwire 1 (scaled from the measured 0.81, not run). At the same frequency it
  takes about three times the ring's 0.14 mW, within the plan's 1.5 mW, and it
  lowers the ring's share of the jitter estimate. The bands would then be
  centred so that the bottom band holds 3.0 GHz at ss with kwire 1 and the top
  band 4.5 GHz at ss with kwire 2, with Kt, Cs and the trim range derived again
  from the new gains. Larger phase buffers, which the phase spacing row may
  need, add device load to the same phase nets, which lowers the frequency
  further and the wire's share with it, so they belong in the same centring.
  Not built.
- cell_charge misses at tt and ss: 20.2 and 28.7 aC against the project's own
  20 aC. The net charge of the tuning cell at zero phase error grew 1.4 to 1.6
  times with L at 0.3 and 0.5 of VDD and moved by less than 2 aC at 0.7 (at ss
  19.4, −18.2 and −15.8 aC became 28.7, −25.1 and −16.3 aC). Two more runs of
  the cell bench at ss with kwire = 2 separated the blocks, each on a copy of
  the netlists with one block's wire loads written at kwire 1 (outside the
  project's flow, 3.5 CPU minutes each). With the cells' wire loads alone
  doubled the charge moved by +14.4, +4.2 and +11.1 aC at the three levels,
  and with the PFD's alone by −3.6, −8.5 and −8.8 aC. The two add to within
  3 aC of the run with both doubled. The cells' own wire loads therefore give
  the miss at the low level. The PFD's act as if its up and down pulses parted
  by 0.3 to 0.8 ps (3.6 to 8.8 aC at 11 µA), which offsets part of the miss
  there and adds to the charge's size at the other two levels. Which of the
  cells' nodes carry the effect was not isolated. The
  design would need a cell whose shared charge does not grow with the load on
  its switched nodes (those nodes held at vc, or matched up and down so that
  their charge cancels), and a PFD whose up and down paths carry equal loads
  so that they slow alike, sized for 20 aC at ss with kwire 2. Not built.
- cell_pump at ss is 11.04 µA with kwire 2 against 11, a margin of 0.04 µA
  (0.11 at kwire 1). It still meets the row.

Sign-off and CI
---------------

- The fresh-clone CI of 95e1341 ended SIGNOFF FAIL on a machine whose own
  python3 has no scipy. CI installed the packages into a virtual environment
  and exported its interpreter as PYTHON, but signoff starts every bench as
  ``python3`` from PATH, so the model bench stopped at import at every corner
  and the loop bench stopped after its settling runs, printing no figure.
  ``make lock`` failed the same way. Fixed: make builds one environment,
  build/venv, from requirements.txt as the first step of every target that
  runs Python, and puts its bin folder first on PATH for every target,
  signoff's benches included. CI checks the imports with the python3 that the
  benches find.
- The fresh-clone CI of 4922da0 on a slower host of the same kind took 2 h
  46 min and 525 CPU minutes, past CI's 120 minutes, and the spec group ended
  ERROR when the model bench at ss passed its 30 minutes in its jitter runs
  and the loop bench at ff its 90. The sign-off cost about 230 CPU minutes on
  the faster host against the plan's 200. Fixed in part. The model bench runs
  its ring points and its three F(vprop) tables as two staircases at a 1.5 ps
  step limit, stops its comparator ramp once both comparators have decided,
  spaces the jitter estimate's kicks 1.5 periods apart and runs the long lock
  on plain floats. The oscillator bench reads its band ends from one ring
  staircase. The loop bench shares the lock level's operating point and runs
  two forced cycles a direction. Every figure that a row reads stayed within
  0.2% (bench/README.rst, Cost). The loop bench's settling run is unchanged
  and keeps that bench above its 20-minute aim (next section).

- The sign-off of 391faf0 took 98 minutes of wall time and 351 CPU minutes
  of user time on 8 cores, over CI's aim of 90 minutes and the plan's 200 CPU
  minutes. The faults took 37 minutes, set by the model bench at ff (27 CPU
  minutes, 10 before): with the new cell its upward cell sweep no longer finds
  its first operating point within 300 Newton iterations, and the failed first
  attempt costs about 940 CPU s before the 1000-iteration attempt succeeds.
  The range rows add 11 CPU minutes, and the other benches ran about a fifth
  slower than on bc83298 on decks of the same size. Not fixed yet: the upward
  half should take the higher limit from the start, checked against the run
  that now succeeds.

Settling run start state
------------------------

- The settling run does not start at its lock point, so its lock error reads
  the tail of a frequency offset rather than a settled error, and the loop
  sees about half the 50 ps phase step. Two causes were measured at tt and ff
  on 4922da0 in open-loop copies of the settling deck. While the controller
  sits in reset it holds cells 1 to 4 high and 5 to 8 low until the pointer
  restore, so the active cells drift (L loses 1.38 mV at tt, about 1.7 MHz,
  and U 0.9 mV at ff). The controller's outputs also start low before its
  first evaluation, so the bias and mirror are kicked at 0.5 ns and the ring
  runs up to 7.6 MHz slow at 3 ns, recovering over about 40 ns. By the first
  compared edge the ring has lost 26 to 28 ps of the step, so the step seen is
  −23.8 ps at tt and −22.0 ps at ff (−47 ps at ss), and the loop closes about
  1.1 to 1.6 MHz off the target. Copies with the pair raised by its measured
  drift left a tail of 0.5 to 1.1 ps, with lock errors of 0.53 and 1.13 ps
  after 30 cycles and 0.55 and 0.35 ps after 70 at ff and tt, against 2.28 and
  3.25 ps. Because agreement_step_pct divides by the nominal 50 ps, the step
  agreement may read about half of what the step actually seen would give.
  Not fixed yet. The fix is to start the pair, the bias and the feedback phase
  so that the controller's preamble leaves them at the lock point, and then to
  shorten the run. Listed as review_settling_start in signoff/pending.

Range at the temperature ends
-----------------------------

- The range missed 3.0 to 4.5 GHz at the temperature ends of every process
  corner. The oscillator bench's range mode (band 1's bottom and band 7's
  top, rows range_low_ends and range_high_ends, signoff sim on the schematics
  of 473dc31) gave band 7's top at 3.933 GHz at ss, 0.665 V, 0 °C (4.333 at
  tt, 0.665 V, 0 °C; 4.441 at ss, 0.735 V, 0 °C) and band 1's bottom at
  3.644 GHz at ff, 0.735 V, 100 °C (3.385 at ff, 0.665 V; 3.371 and 3.091
  at tt, 100 °C; 3.056 at ss, 0.735 V, 100 °C), each corner with its own
  passives. The three sign-off corners pair slow transistors with 100 °C and
  fast ones with 0 °C, where temperature partly cancels process, and the
  crossings put the passives against the temperature, so no earlier run saw
  it. Cause: the bands moved about 1.8:1 at the bottom and 1.55:1 at the top
  across the twelve conditions, while eight cells spanned about 1.65:1 to
  2:1. The mirror's base current, 40 µA from four copies of the beta
  multiplier's nbias, rose 26 to 33% from 0 to 100 °C and fell with a larger
  resistor; every parked cell also left a floor current of 0.55 to 1.7 µA
  that rose about 70% from 0 to 100 °C.
- First attempt: the mirror's base from a Vgs/R reference of its own (an 18-fin
  copy, about 51 µA at tt), whose current falls slightly with temperature and
  does not fall with a larger resistor as steeply as the beta multiplier's; the
  parked cells' floor taken off by a 9/8 copy in the output stage's limit
  subtraction; and the cells' output 1.25 times larger. In the range mode every
  band top met 4.5 GHz (worst 4.79 at ss, 0.665 V, 0 °C), but band 1's bottom was
  3.20 GHz at ff, 0.735 V, 100 °C, and above 3.0 at three other hot conditions.
  Cause: the base was too large at the fast end.
- Second attempt: the base cut to a 15-fin copy and the cells' top limit raised
  by a quarter (five fins in place of four on both limit copies), so that only
  the top current grew. The range held at all twelve conditions (2.84 and
  4.98 GHz at worst), but the least overlap fell to 24.7% at ff, 0.735 V,
  100 °C (bands mode): the overlap of adjacent bands is one cell's current
  between Vd and Vu less the floor, which the limit does not widen, while each
  band grows with it.
- Third attempt: the base at 15 fins and the cells' whole output 1.375 times
  larger (11 fins on the output copy), with the 9/8 copy. The range held at all
  twelve conditions (2.864 and 4.750 GHz at worst) with 28.8 to 32.8% overlap
  at tt, at ss, 0.665 V, 0 °C and at ff, 0.735 V, 100 °C, and the model bench at
  tt gave bandwidth 10.25 to 11.62 MHz and 1.03 dB with Cs at 7.4 pF. The cell
  bench then gave cell_park 0.97 MHz at ss against 0.2: the wide 9/8 pair
  leaves the top flat zone sloped, so a parked cell at VDD sank 0.020 µA more
  than at its latched level (0.0016 µA before).
- Fix (7a05854): the output stage keeps its one-fin pair, whose top stays flat,
  and a long one-fin copy (160 nm) beside the second copy takes the floor that
  the pair leaves below the bottom knee (0.03 µA a cell at tt, 0.37 µA at ff,
  0.735 V, 100 °C); the base from the mirror's own Vgs/R reference (15 fins,
  42.8 µA at tt); the cells' output 1.375 times larger; Cs 8.4 pF, so that
  K_I stays near the plan's 3.6e15 Hz/s at tt (3.68e15). The range mode gives
  band 1's bottom at most 2.861 GHz and band 7's top at least 4.751 GHz at all
  twelve conditions, and the bands mode 31.6 to 35.7% overlap there. The
  trial netlists of the three attempts were not committed; their runs used
  the bench's own functions on them.
