Synapse array layout
====================

Each slice stacks, from the bottom, a ptap strip, the 1:4 tail mirror of pair A, the two pair rows,
the tail mirror of pair B, a second ptap strip and the converter. The pairs are drawn as four islands
of 2u/4u fingers, two a row, each with a dummy at both ends. The lower row holds A(VIN) B(VREF) and
A(VREF) B(VIN), and the upper row the same with the tails swapped. All four devices then share one
centroid, and the block maps onto itself, mirrored about the gap between the rows, with TA and TB
(and DP and DN) exchanged. Each tail mirror is one island of 3u/2u fingers with the diode in the
middle. DP, DN and VREF run on Metal4 over the pairs as VSS, DN, VSS, DP, VSS, DN, VSS, DP, VSS, and
the Metal5 straps at the slice edges tie the shields down. The summer draws each matched group as a
cross-quad of islands in two rows.

| Figure (extracted array, CI run of commit c509d53) | Value |
|---|---|
| Bounding box | 394.5 x 22.7 um, 8,959 um2 (1,120 um2 a synapse) |
| DP against DN wiring | 0.29 % (0.31 % in the first signed-off run of the redrawn array) |
| TA against TB wiring, worst synapse | 2.55 % |
| Pair fingers, as and ad | 0.38 pm2 each, VIN and VREF, pair A and pair B |

Fill blocking over gate contacts
--------------------------------

The first cut drew the nofill layers over each pair block as a whole. LVS then found the VIN gates
disconnected, although DRC passed. Magic reads the Activ fill block (1/23) as an obstruction on its
active plane, where it replaces the gate poly and contacts that lie outside Activ. The VIN contacts
sat in the gap between the two rows, inside that rectangle. Each island now gets its own exclusion
through Canvas.nofill_holed, which draws the metal layers whole and the Activ and GatPoly layers
with a hole round every poly shape, so no gate head or bridge lies under an obstruction.

Dummies that LVS keeps
----------------------

A dummy in the same diffusion as its neighbour shares one strip with it, so only its gate can go to
VSS. signoff drops a dummy only when gate, source and drain are on one net, and it kept the dummies
with a VSS gate as extra devices. Every dummy next to an active finger now has its gate tied to its
own two strips, which holds it off at VGS = 0. The end dummies of the tail mirrors sit on VSS strips
and stay tied to VSS throughout.

Tail wiring balance
-------------------

A first arrangement put both pairs in one point-symmetric row pair (dummy, A, B, B, A, dummy). Every
device shared the centroid, but TA owned both row ends and their dummies, and the extraction gave
TA 8.9 fF of wiring against 0.7 fF for TB. The two-island rows fixed the structure and left TA 12.7 %
heavier, because the gate bar of mirror A ran to the left edge and that of mirror B to the right, so
they passed different numbers of TA and TB dummy ties. Both bars now run the full slice width.
The 8.9 and 0.7 fF and the 12.7 % come from balance runs (tools/capbalance.py on signoff's
extraction) of those drafts, which were not committed.
