Weight DAC current balance
==========================

The wdac string is fed by a PMOS source copied from PB at the top and drained by an NMOS sink copied
from NB at the bottom, with its midpoint on VREF. In the first cut both were four plain units (16u/4u
and 8u/4u), and the DC bench gave a top code of +364.6 mV against a bottom code of -357.5 mV at tt,
79 nA into VREF and an INL of 0.31 LSB against the best-fit line. The corners were no better (62 nA
at ss_cold, 92 nA at ff_hot).

Cause
  The source carried about 4.04 uA and the sink about 3.96 uA. The upper half of the string then has
  a larger LSB than the lower half, and the difference flows into VREF. The offset is systematic. PB
  is made in bias by an NMOS copy of NB that sits at about 2.2 V of VDS against the 0.9 V of the NB
  diode, so the PMOS rail comes out a little high, and the string's end devices sit at other VDS
  values than the diodes they copy.

Fix
  The PMOS source was narrowed by 2 % (15.7u/4u, ng=2), which centres the excess between ss_cold and
  ff_hot. The string segments were then lengthened from 5.3 to 5.39 um so the LSB stays at 5.77 mV at
  tt. With the dac bench on the schematic bias (tap loaded by a 10u/1u gate, before the buffer was
  its load) the current into VREF was then 4.2 nA at tt, 10.7 nA at ss_cold and 16.7 nA at ff_hot,
  and the INL 0.018, 0.046 and 0.066 LSB.

Mismatch is not covered by the trim. Five mismatch samples at tt put 57 to 153 nA into VREF and gave
an INL of 0.24 to 0.62 LSB, almost all of it a gain difference between the two halves of the string
(a sign skew of up to about 4 %). Larger end devices in wdac alone cannot remove it, because the
4u/4u copy that makes PB in bias takes part as well.

The trim rests on the schematic bias. With the drawn bias extracted, the dac bench gave 131 nA into
VREF at tt, a top code of +369.5 mV against a bottom code of -381.5 mV and an INL of 0.51 LSB
(`signoff sim signoff/layer.toml dac --corner tt` while the layer still listed the drawn blocks'
layouts). A current that matches only by a trimmed width does not survive layout, so the string's
two currents need a servo that holds the midpoint at VREF with no current, or one current through
the whole string. Neither is built yet, and the item stays listed in signoff/pending.
