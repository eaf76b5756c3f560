Fill exclusion and LVS on the drawn replicas
============================================

The NMOS and PMOS follower loops of wref are drawn as two stacks of rows side by side, each with its
cmim beside it. Every matched group carries a fill exclusion on the Activ, GatPoly and Metal1 to
Metal5 fill layers (datatype 23), so chip-level fill stays off it.

What failed
  With the exclusion drawn as one rectangle on every layer, DRC passed but LVS did not: every gate in
  the block came out as its own net, 46 nets against 17 in the schematic. Drawn without the
  exclusion, the same layout matched.

Cause
  Magic reads the Activ exclusion (1/23) as its obstruction type obsactive, painted wherever there is
  no diffusion. That type lives on the same plane as poly, so it replaces the gate heads outside
  Activ and cuts every gate contact off its channel. The GatPoly and metal exclusions do no harm, and
  KLayout's DRC sees nothing wrong in either case.

Fix
  The Activ exclusion is drawn as the group's rectangle less the GatPoly grown by 0.1 um, so it has a
  hole over every gate head. The blocks then match. The GatPoly exclusion (5/23) maps to the same
  kind of obstruction in Magic's reading, so Canvas.nofill_holed in layout/draw.py now draws both
  with these holes, and every drawn block uses it. Canvas.nofill draws the metal exclusions alone.
