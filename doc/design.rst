Tempspine design
================

Tempspine is a dual-path ring PLL that makes eight phases at 4.0 GHz from a
250 MHz reference. Its integral path stores the loop state in eight capacitor
cells, of which two tune in analog and the rest sit at a rail. This page holds
the block conventions that the schematics share. The loop numbers are those of
the plan in the architecture document (sections Loop parameters and
Semi-digital storage).

Supplies and levels
-------------------

Every block has ``vdd`` and ``vss``. VDD is 0.70 V nominal and 0.665 V to
0.735 V over corners. Digital controls are full-swing CMOS levels, active high,
and arrive through ASAP7 ``INVx1_ASAP7_75t_L`` kit inverters. Multi-bit ports
are written as one scalar port a bit, most significant bit first, because SPICE
node names with brackets do not survive every tool (``trim4 … trim0``,
``div_sel1 div_sel0``, ``m1 m0``).

Devices are ``nmos_lvt`` and ``pmos_lvt`` through the project symbols in
``xschem/asap7``. Resistors and capacitors are ideal and carry ``kres`` and
``kcap``. The build adds 0.15 fF·kwire from every local net to ``vss``.

Bias distribution
-----------------

Currents travel as gate voltages. Each bias names a reference device. A block
that needs a current mirrors the bias with copies of that device, so the ratio is
the number of copies (or fins, in steps of the reference's fin count).

.. list-table::
   :header-rows: 1

   * - Bias
     - Reference device
     - Current in the reference
   * - ``nbias``
     - ``nmos_lvt`` l=40n nfin=2, source at ``vss``
     - 10 µA sunk
   * - ``pbias``
     - ``pmos_lvt`` l=40n nfin=2, source at ``vdd``
     - 10 µA sourced
   * - ``nint``
     - ``nmos_lvt`` l=40n nfin=2, source at ``vss``
     - about 13.8 µA·N/16 sunk at tt, so that the pump delivers at least 11 µA
       at N = 16 at every corner (12.8, 11.1 and 14.8 µA at tt, ss and ff, cell
       bench runs of commit 167fc62)
   * - ``vcm``
     - divider with bypass
     - VDD/2, 8 kΩ source with 5 pF bypass
   * - ``vu``, ``vd``
     - ladder
     - 0.57·VDD and 0.43·VDD, inside the cells' linear span

Storage cell
------------

Each cell stores its state on Cs (8.4 pF·kcap). Its pump is a PMOS source and an
NMOS sink (a copy of the ``nint`` reference), each steered by a pair of one-fin
transmission gates between vc and an idle node. The up and down gates are the
same circuit, driven by the same NAND and inverter from ``upi`` and ``dni``, so
the gates that carry the current at a given vc are the PMOS halves of both near
VDD and the NMOS halves of both near ground. One-fin gates keep their switching
charge small. A 3 fF capacitor on the sink node evens the charge that the
source and sink nodes share with vc at the switch edges.

The idle node is the replica. A rail-to-rail error amplifier (an NMOS and a
PMOS input pair folded onto one output) sets the source's gate so that the idle
node sits at vc, which can only hold while the source and sink currents are
equal at vc. The amplifier compares the idle node with vc while the cell is
active, and with the cell's own hold level while it is held. It never stops,
so a released cell pumps with a settled source gate from its first pulse.

The cell's current ``iout`` is flat at both ends. Two replicas of the
transconductor, biased from a ladder inside each cell, set the knees at about
0.28·VDD and 0.9·VDD of their own inputs: the bottom replica's current is taken
off as a dead zone, and the top replica at half ratio sets a hard limit, so the
knees follow the ladder rather than the process. The limit stage takes the
input from the limit through a pair of one-fin copies, and a long one-fin copy
beside the second takes what that pair leaves below the bottom knee, so a
parked cell below it sinks 0.03 µA at tt and 0.37 µA at ff, 0.735 V, 100 °C.
The output copy is 2.2 times the limit stage's current. At tt ``iout`` is
0.03 µA at vc = 0, 2.81 µA at Vd, 8.39 µA at Vu and 11.07 µA at VDD
(tb_cell_gm, transistors, on the schematics of 7a05854). A second ladder gives the hold levels, 0.81·VDD and 0.19·VDD,
inside the flat zones, so that a parked cell is latched and held where its
current no longer depends on its level.

A cell is active when neither ``hi`` nor ``lo`` is set. A held cell is pulled
to its hold level by a weak switch through 300 kΩ·kres, or to the rail by the
strong switch while ``strong`` is set. The keepers are equal currents of
about 8 to 11 nA, mirrored in every cell from one reference in the bias, toward
VDD on L and toward ground on U. The logic sets ``bup`` on L and ``bdn`` on U
whenever the pumps run, outside presets, writes and the holdoff after a move,
and each cell steers its keeper current from flags on its own transconductor.
While both cells of the pair are inside their knees, the pair line is low and
the differential keeper holds their split. Once one cell is past its knee, only
a cell parked deeper in its flat zone keeps its own keeper toward its hold
level. Every keeper stops when the pumps stop. The comparators have 16-fin
input pairs, which keep 3σ of their offsets inside the span between the knees
and Vu or Vd.

Oscillator path
---------------

Each cell sinks its current ``iout`` from the summing node ``isum`` of
``tsp_mirror``. ``isum`` is the drain of a diode-connected PMOS. The mirror adds
a base current from a Vgs/R reference of its own (an NMOS's gate-source voltage
across 25 kΩ·kres, started from ``nbias``): 42.8 µA at tt (transistor operating points on 7a05854), 34.3 to 52.1 µA over
every corner at both ends of the temperature and supply ranges, 3 to 5% lower at
100 °C than at 0 °C, where the beta multiplier's current is about 30% higher.
The mirror gives ``vbp`` and ``vbn`` to the ring's starving devices. The bands
run from 2.40 to 5.69 GHz at tt, 2.29 to 5.05 GHz at ss and 2.57 to 6.35 GHz at
ff with at least 33.0% overlap (oscillator bench, transistors, sign-off of 391faf0), and mid-scale (p = 4, L at VDD, U at ground)
lies in band 4, 3.86 to 4.52 GHz at tt (oscillator bench, transistors, on 7a05854). At 0 and 100 °C and
at 0.665 and 0.735 V, each corner with its own passives, they run from at most
2.86 GHz to at least 4.75 GHz (range mode of the oscillator bench, transistors, sign-off of 391faf0). The ring's
proportional legs take ``vprop`` against ground and give Kp of 9.3 GHz/V at
N = 16 at tt (6.0 at ss, 12.2 at ff, model bench from transistor runs, on 7a05854). Every sign is positive: UP
raises the cell voltage, ``vprop`` and the frequency.

Proportional pump
-----------------

``tsp_cpprop`` switches a PMOS source and an NMOS sink of 32 trim codes (21 to
137 µA at tt, a 2-bit exponent on the source diode times a 3-bit mantissa, with
steps of at most 7.7%) into ``vprop``, where R (1.5 kΩ·kres) and Cr (2 pF·kcap)
return to ``vcm``. While both pulses are low the idle currents go to a dump node
that a follower holds at vprop, so their noise does not reach ``vcm`` (an
8 kΩ node with 5 pF, whose noise moves ``vprop`` at full gain). During a pulse
on one side alone the other side returns through ``vcm`` as before. The dump
node sits within 0.09 to 0.9 mV of vprop at the lock point at every corner
(tb_cpprop_dc).

Ports
-----

The ports follow the plan's table, with the changes listed below it.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports, in netlist order
   * - tsp_bias
     - vdd vss div_sel1 div_sel0 nbias pbias nint vcm vu vd
   * - tsp_pfd
     - vdd vss ref fb en int_en rst guard force_up force_dn up upb dn dnb upi dni wide miss
   * - tsp_cpprop
     - vdd vss up upb dn dnb trim4 trim3 trim2 trim1 trim0 nbias vcm vprop
   * - tsp_cell
     - vdd vss upi dni hi lo bup bdn strong clk vu vd nint cmp_hi cmp_lo iout
   * - tsp_mirror
     - vdd vss isum nbias vbp vbn
   * - tsp_ring
     - vdd vss vbp vbn vprop start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
   * - tsp_phbuf
     - vdd vss in out
   * - tsp_div2
     - vdd vss ck rst q qb
   * - tsp_divm
     - vdd vss ck rst m1 m0 fb
   * - tsp_tap
     - vdd vss in out lane

Changes from the plan's port table:

- ``tsp_pfd`` has ``int_en``, because the integral pulses must be gated inside
  the PFD next to the guard clip, and no other block sees both.
- ``tsp_cell`` has ``strong``, which closes the strong hold switch toward the
  rail that ``hi`` or ``lo`` selects. The plan uses that switch during reset
  and preset only.
- ``tsp_cell`` has ``bdn`` beside ``bup``: the keeper toward ground and the
  keeper toward VDD each have their own enable, so that both can be off.
- ``tsp_ring`` has ``start``, which forces complementary levels on the stages.
  An even loop of eight inverters has a stable latched state, and the ring must
  leave it after reset.

Logic and co-simulation
-----------------------

The controller (rtl/tsp_ctrl.sv) runs on clk_ref and holds the pointer of the
semi-digital storage and the start-up sequence. Reset presets p = 4 and the trim
to mid-scale. At start-up it asserts ``preset`` until 16 reference cycles
after the synchronised release (15 cycles from the first edge that sets it),
and after a pointer write with a preset for 16 whole cycles. The preset closes the strong switches of every
cell (cells up to L at VDD, U and above at ground) and forces the ring's start
input, and then frees the active pair. The sequencer holds ``restart`` for 64
cycles of bias wait, acquires on the mid-scale codes with the integral pumps
held for the first 12 cycles, and once locked calibrates the trim in hold,
restarts the divider and the PFD from a reference edge and relocks.

- Calibration forces the proportional pump up and then down for 264 cycles
  each, with the PFD disabled, and counts divider edges in the fb domain over
  the last 256. Five binary-search steps bring the count difference to
  cal_target. cal_fail is set when the final count is more than 1/8 from
  cal_target, and the loop runs on that code. A declared loss, force hold, a
  divider write or a restart abandons the search and restores the old trim.
- Lock needs 64 cycles without ``wide``, and loss of lock 4 wide cycles in 16.
- The reference monitor counts reference edges in a 3-bit Gray code sampled on
  the falling edge of clk_fb, and declares a loss after 3 missing edges in any
  state, stopping the pumps itself.
- While locked, a miss or a missing edge enters hold, and so does a missing
  edge for 16 cycles after lock is lost to ``wide``. Out of lock a miss is a
  cycle slip and the pumps keep running. A divider write clears ``locked``
  before the new modulus takes effect.
- Hold is left after 8 good reference edges, through a restart (``restart``
  high for 2 cycles, the integral pumps held for 12).
- Lock-up is declared only when p = 7, cell 8 has stayed at or above Vu for a
  whole 256-cycle count window and the count is at least 3 below the reference
  count; the first window opens 8 cycles into each acquisition. The pointer is
  then preset and the loop acquires again. A loop that locks in band 1 or band 7
  is left alone.
- The keepers and the weak hold switch of a cell latched by a move stop
  whenever the integral pumps stop.

A pointer move follows the plan's table, with no move during a preset or for two
cycles after a move. If the up and down conditions hold together the pointer
stays.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Reset
     - Fields
   * - 0
     - control
     - 0x01
     - start locked (bit 4) and restart (bit 3) act once and read back 0; skip
       calibration, force hold, enable
   * - 1
     - divider
     - 2
     - M − 6, drives div_sel
   * - 2
     - cal_target
     - 51
     -
   * - 3
     - trim
     - 16
     - calibration result, or the written trim while calibration is skipped
   * - 4
     - status
     - read only
     - locked, ref_lost, hold, cal_done, cal_fail, range_edge
   * - 5
     - pointer
     - 4
     - a write of 1 to 7 presets that pointer; with bit 7 set the pointer is
       restored with the pair left free and no preset
   * - 6
     - count
     - read only
     - last count difference

The restore write and the start-locked write serve a loop that restarts from
stored cell levels. The loop bench writes the pointer restore, the trim and
0x15 to the control register on the third, fourth and fifth reference edges,
which puts the controller into lock with the pumps running from the sixth edge.

The differential keeper must still be at least twice the worst drift of the
pair's difference, with its own mismatch and leakage at 100 °C. The present
5 nA at mid-swing only equals the plan's drift.

The logic bench (bench/logic.py, Verilator) closes the controller's loops
around a behavioural loop model in tb/tb_tsp_loop.sv and runs 18 cases, and an
Icarus bench checks that no output bit is unknown after reset. Their loop
model's gains are not the measured ones.

In the loop decks the controller is co-simulated through d_cosim with Verilator.
The wrapper (rtl/tsp_ctrl_cosim.sv) has fifteen ports of at most 8 bits rather
than one input and one output vector, because vlnggen's shim builds its bit
masks from a 32-bit integer and corrupts any wider vector. The build checks the
port order that vlnggen generates. Bridges have explicit delays (1 ps in, 10 ps
through the model, 5 ps ramps out), and every output reaches the blocks through
a kit INVx1 inverter, with the extra inversion in the ``dac_bridge`` levels. The
kit inverters come from the kit's CDL view, because the extracted view's
femtosecond parasitics hold a long transient to steps of a few picoseconds.

Simulation cost
---------------

The whole loop on transistors (about 1,700 devices with the co-simulated
controller) took 73 s of CPU per simulated nanosecond at tt with a 1 ps step
(measured once, 2 ns from power-up). A settling run of about 200 ns would take
about four hours, so the loop bench uses the specification's two runs. Its
settling run keeps the PFD, pumps, cells, mirror and bias on transistors with the
co-simulated controller, and replaces the ring and dividers by a behavioural
model fitted to oscillator runs made in the same bench at the same corner, with
the ring loaded by its real phase buffers. In the sign-off of 4c6ea75 the loop
bench took 29 to 31 minutes a corner for its fits and a 296 ns settling run,
about 6 s per simulated nanosecond with nine benches sharing eight cores; the
settling runs made in development outside signoff took 7 to 9 s of CPU per
simulated nanosecond.

The settling run starts from the locked state at the corner: the band and the
tuning cell's level that put the fitted ring within 2 MHz of 4.0 GHz, every held
cell at the level where its weak hold balances its leakage, vprop at vcm and
the trim from the pump currents measured at the corner. The lock point is taken
in the lower half of a band, with L tuning and U parked at ground. The feedback
starts 50 ps early, the controller's start write closes the loop at the sixth
reference edge, and the run lasts 70 reference cycles, because at ss the
slow tail of the step still moves about 1.5 ps over ten cycles after 45. The
lock error counts only as a settled figure, so the bench prints the spread of
the phase error over the last ten cycles beside it, and a row of the project's
own holds that spread to 1 ps.

Nearly all of the loop bench's CPU time goes into the settling run, and most
of that into the device loads (1,708 of its 2,052 s at tt), so its cost is set
by time points and Newton iterations. About 60% of its time points sat at the
10 ps step limit between the edges, and the rest cluster within 200 ps of each
reference edge (PFD, pumps and cell pulses), at the comparators' clock edge and
at the falling feedback edge. A longer step limit everywhere stops the run at a
feedback edge (Design failures, Loop decks), so the bench paces the steps. A
dummy source puts a breakpoint every 10 ps from 120 ps before to 60 ps after
each reference edge and each falling fb edge, and a 100 ps limit applies
between these windows. The 10 ps limit everywhere is the first fallback.

The pacing was checked against the settling run with the 10 ps limit at tt, in
runs of the loop bench outside signoff on the schematics of 63839ad. The lock
error moved by 0.04 ps, the spread by 0.02 ps, the phase error of every cycle by
at most 0.07 ps, the cell voltages at the end of the run by under 1 µV and the
model agreement by 0.23 points. The settling run lost 20% of its time points
but only 15% of its Newton iterations, because the points between the edges
were the cheap ones. The 100 ps limit between the windows, checked the same
way, gave the figures of the 40 ps limit to within 0.001 ps with 5% fewer
iterations. ngspice lowers trtol to 1 for the whole circuit because the deck
holds XSPICE devices, and we keep it there. At xtrtol 3 and 7 the phase error
took a standing offset of −0.1 to −0.2 ps, and reltol 2e-3 moved one cycle
by 0.12 ps, all beyond the 0.1 ps that the check allows. The model agreement
runs the model bench's cell sweep on the sparse solver, because KLU finds no
operating point of it at ff. The costs and the figures at every corner are in
Design failures, Loop decks.

The oscillator bench takes each band point in two runs: the operating point of
bias, mirror and cells gives the cells' current, and a transient of bias,
mirror, ring and loaded phase buffers runs with the cells replaced by that
current (trapezoidal rule, 1 ps step limit). The dividers run at all four codes.

The second run, ten reference cycles of the whole design on transistors started
in lock (bench/locked.py), needs a 1.5 ps step limit (1 ps at ff) and costs 70 to
90 s of CPU per simulated nanosecond, about 90 minutes a corner with its own
oscillator runs. It runs outside CI as ``make locked LOCKED_CORNER=tt``.
