Drawing the activation stage
============================

The activation stage (layout/act.py) is an NMOS cross-quad under an array of rppd load segments.
Each 4u/4u input device is drawn as two 2u/4u halves, AB in the lower row and BA in the upper one,
with the tail strip shared between the halves of a row and a dummy finger at each row end in the
same diffusion. Each 159 kohm load is ten 62 um segments in series (analog/act.spice lists them),
interleaved PNNP over the whole row with one dummy segment at each end tied to the substrate
strips, so both loads have their centroid in the middle of the array.

Three things failed on the way.

Fill exclusion and Magic
  With the fill exclusion drawn by draw.Canvas.nofill over both groups, LVS found no rppd at all
  and every gate of the pair floating. Magic reads the Activ exclusion (1/23) as an obstruction on
  the plane that also holds poly, and it replaces poly outside diffusion: the gate heads and the
  resistor bodies. The script now draws that one layer with holes 0.1 um around every GatPoly and
  PolyRes shape, and the other exclusion layers whole. The chip-level filler keeps far more than
  0.1 um from poly, so the holes take no fill.

Marker spacing between resistor segments
  At a 1.4 um pitch the pSD and EXTBlock of neighbouring rppd segments came 0.04 um apart (pSD.b and
  EXTB.b need 0.31 um or a merge). At a 1.36 um pitch the markers of neighbours touch and merge, the
  poly bodies stay 0.36 um apart and the heads 0.40 um, and DRC is clean.

Width of the split pair
  A first cut drew ABBA over BAAB with 2 um fingers, which LVS read as W = 8u for each device. With
  halves of 2 um a device has exactly two of them, so the quad is AB over BA.

The extracted block gives the summing loop a phase margin of 87.6 deg at tt, 90.1 deg at ss_cold
and 84.7 deg at ff_hot (worst weight case of each corner, signoff/act.toml in the CI run of commit
c509d53).
