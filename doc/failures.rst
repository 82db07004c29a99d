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

Controller and co-simulation
----------------------------

- vlnggen's shim builds bit masks from a 32-bit int, so a port wider than 32
  bits is corrupted. The wrapper therefore has fourteen ports of at most 8 bits,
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
