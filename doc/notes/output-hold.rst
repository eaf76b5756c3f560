Output held until the loop has settled
======================================

At every wake-up SUM rose about 1 V above VREF within 0.1 us of PD falling, and the clamp release
at edge 3 pulled it about 35 mV outside the band between VREF and its final value for some 20 ns
(doc/notes/wake-up-excursion.rst has the cause of the first). Both came from the op-amp's own
transients, which reached SUM because SUM was the op-amp output.

Fix
  SUM is now a separate node behind a series transmission gate (clamp XN3 and XP3) from the op-amp's
  output and feedback node SUMF. The sequencer has a fourth stage output, HOLD, which falls at
  edge 4, and a third level shifter carries it to the 3.3 V rail.

  ========================================================  ====================
  Event                                                     Time from PD falling
  ========================================================  ====================
  EN rises, SUMF leaves VREF, op-amp starts as a follower   immediately
  SUMN to SUMF and SUM to VREF gates open                   edge 3
  SUMF to SUM gate closes                                   edge 4
  READY rises                                               edge 5
  ========================================================  ====================

  SUM floats at VREF for the period between edges 3 and 4. The two gates switch a whole period apart
  because the level shifters leave both outputs high for about 10 ns after each change: with the
  VREF gate and the series gate on one control, their NMOS halves both conducted for that time and
  joined SUMF to VREF, which put a 60 mV dip on SUM in a scratch run. The series gate is long and
  narrow (about 20 kohm), so SUM's load charges over tens of ns and the loop barely feels it.

In a two-wake-up scratch copy of the wakeup run at ss_cold (schematic blocks around the extracted
array) the excursion fell from 1064 mV to 14.8 mV (full scale of each sign, PD a quarter period after
an edge and 20 ns before one), and the settling error at READY stayed at 0.31 to 0.34%.

The first signoff run with the hold still missed the sum_excursion row at ff_hot (42.6 mV at zero
weight): opening the VREF gate at edge 3 left SUM 22 mV off, and the series gate's gate charge kicked
it by 40 mV for about 10 ns at edge 4. The VREF gate went to minimum size, the series gate to
0.5u/2u and 1u/2u, and a 200 fF MIM capacitor now holds SUM. A scratch copy of that wakeup run gave
at most 6.2 mV at ff_hot and 4.8 mV at tt, with settling at READY unchanged (0.46% and 0.30% at
worst).
