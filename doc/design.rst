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
     - Icp_i = 11 µA·N/16 sunk (8.25, 9.63, 11.0, 12.4 µA for div_sel 0 to 3)
   * - ``vcm``
     - divider with bypass
     - VDD/2, 8 kΩ source with 5 pF bypass
   * - ``vu``, ``vd``
     - ladder
     - 0.75·VDD and 0.25·VDD

Oscillator path
---------------

Each cell sinks a current ``iout`` from the summing node ``isum`` of
``tsp_mirror``. ``isum`` is the drain of a diode-connected PMOS and sits between
0.25 V and 0.5 V. The cell current rises monotonically with the cell voltage
from near zero at 0 V to Ic,max = 20 µA at VDD (±30% over corners), so a cell
over its full swing moves the ring by Kc, about 0.45 to 0.6 GHz. The mirror adds
a base current of 40 µA from ``nbias`` and gives ``vbp`` and ``vbn`` to the
ring's starving devices. The ring's proportional legs take ``vprop`` near
``vcm`` and give Kp of about 6.7 GHz/V. Every sign is positive: UP raises the
cell voltage, ``vprop`` and the frequency.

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
     - vdd vss upi dni hi lo bup strong clk vu vd nint cmp_hi cmp_lo iout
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
- ``tsp_ring`` has ``start``, which forces complementary levels on the stages.
  An even loop of eight inverters has a stable latched state, and the ring must
  leave it after reset.
