Activation tail headroom and swing asymmetry
============================================

The activation is an NMOS pair with rppd loads on a 5 uA tail from bias (XM8). The activation bench
sweeps SUM through 1 kohm from VREF - 0.6 V to VREF + 0.6 V and prints two figures: the tail's VDS
above its VDSsat over the tanh's working range (|SUM - VREF| <= 0.3 V), and the difference
between the saturated swings of both signs at SUM - VREF = +-0.5 V, as a share of their mean.
The first design left 12 mV of tail margin at ss_cold, and its swings differed by 3.8 %, against
limits of 0 mV and 2 %.

Cause
  With SUM below VREF the VREF-side device carries the whole tail, so TAIL sits at VREF minus its
  VGS. At ss_cold VREF is only 1.35 V and the 2u/4u pair needed about 1.15 V of VGS, which left
  XM8 at the edge of triode. With SUM above VREF, TAIL rises with SUM, so the tail ran at a larger
  VDS for one sign than for the other. The 4 um tail lost 4 % of its current on the low side, and the
  swing, which is the tail current times the load, followed.

Fix
  The pair went to 4u/4u (W/L = 1), which lowers its VGS and lifts TAIL. The tail went to 20u/8u
  in two fingers, the same W/L as before with twice the length, which halves its drift with VDS.
  It now carries about 5.2 uA, 4 % above the NB units it mirrors because of the longer channel,
  and that only scales the swing. With W/L = 1 the pair steers its whole tail well before 0.5 V.

  =============  ===============  ================  ==============
  Corner         Tail margin, mV  Asymmetry, %      Swing, V
  =============  ===============  ================  ==============
  tt             367              0.62              +0.84, -0.83
  ss_cold        89               1.18              +0.90, -0.89
  ff_hot         530              0.48              +0.77, -0.77
  =============  ===============  ================  ==============

  The figures come from `signoff sim signoff/biaxon.toml activation --corner CORNER --samples 0`
  (schematic). The crossing corners are in crossings-column.rst.
