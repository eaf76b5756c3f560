Write buffer phase margin and slew rate
=======================================

The first write buffer had a 20u/4u PMOS output driver at 5 uA. Its loop, loaded by the write line
and a strobed cell, had 13 degrees of phase margin at tt.

Cause
  The driver ran in strong inversion at 35 uS, so the output pole, set by gm over about 1 pF of
  line, cell and driver gate, fell below the 4.4 MHz crossover.

Fix
  A 40u/1u driver raised the margin to 66 degrees, but that cut slewed at 2.6 V/us with 0.73 pF of
  Miller capacitance, so an 800 mV step took about 350 ns of the 450 ns window. The driver is now
  28u/0.5u at 7 uA (a small gate load on the first stage), the Miller capacitor 0.54 pF with a
  30 kohm zero resistor, and the pair 40u/4u. The wbufloop bench gives 61.9 to 78.2 degrees at tt,
  ss_cold and ff_hot, and the wcell bench settles the line with the cell to within 0.59 mV after
  450 ns at all five corners it was run at.
