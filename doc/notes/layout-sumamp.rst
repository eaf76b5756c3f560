Drawing the summing amplifier
=============================

The summing amplifier (layout/sumamp.py) stacks its parts in rows over one rppd array and the Miller
capacitor. From the bottom:

==========================  ===============================================================
Part                        Arrangement
==========================  ===============================================================
rppd array                  RS1 and RS2 as two 29 um segments each (ABBA), then RF1 to RF4
                            side by side, then RZ as two 30 um segments, a dummy segment at
                            each end and between the groups
Miller capacitor            34 x 34 um cmim right of the array, under the driver
Driver and parking switches One row, the driver at the right end over the capacitor
Mirror load                 M3 and M4 as 1u/16u fingers, AB over BA with the VSS strip shared
Input pair                  6u/2u halves in their own diffusion with a tied dummy at both ends,
                            A B over B A, in a well on TAILP with its tap between the rows
Bias row                    Reference, 14 source fingers and the tail in one row of 8u/1u
                            fingers on VDD
==========================  ===============================================================

The pair's sources are separate nets (S1 and S2, through their degeneration resistors), so the two
halves of a row cannot share a strip. Each half gets its own island, and its dummies are tied to the
drain or source strip they sit on, so LVS drops them. analog/sumamp.spice splits RS1, RS2 and RZ into
the drawn segments, so the schematic has the same head resistances as the extraction.

DRC met three rules that needed a change of approach.

Resistor groups of different length (Sal.d)
  RS (29.0 um), RF (29.9 um) and RZ (30.0 um) segments are not equally long. At the 1.36 um pitch
  where neighbouring markers merge, the SalBlock of a longer segment came 0.16 um from the head poly
  of a shorter one (0.2 um needed). A wider step would then have left the SalBlock and EXTBlock
  markers 0.3 um apart (Sal.b needs 0.42 um), so a change of length now gets a 1.9 um step.

Tap of the pair well (LU.a)
  With one TAILP well tap above the upper pair row, the lower row's P+ diffusion lay more than
  20 um from it. The tap now sits between the two rows.

Well tap inside ThickGateOx (NW.e1)
  An ntap1 inside ThickGateOx needs 0.62 um of NWell around it, and the PCell draws 0.24 um. The
  pair well is drawn over the whole pair including its tap, which the tap's length matches.

The extracted block gives the summing loop a phase margin of 85.3 deg at tt, 88.0 deg at ss_cold and
82.2 deg at ff_hot (worst weight case of each corner, signoff/sumamp.toml in the CI run of commit
c509d53). The planted fault tests/faults/miller_on_mirror_diode.patch moves RZ to D2 in both the
schematic and the drawing. In the faults check of biaxon in the same run, with the whole column
extracted, it takes the margin to -7.7 deg at tt, -10.4 deg at ss_cold and -4.4 deg at ff_hot.
