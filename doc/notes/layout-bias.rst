LVS traps in the drawn bias block
=================================

The bias block is one stack of rows. The NB diode units share two rows with the 2u/4u outputs that
copy them, with the ITAIL fingers in a row between them, and the PB diode units sit between their
two outputs in the PMOS well. XR14 (rppd, w = 0.5 um, l = 558 um, about 290 kohm), which sets the
drop of VBC below VDD, is one rppd PCell folded into 36 stripes. Two things failed LVS on the way.

Length of the bent resistor
---------------------------

The first cut drew 36 stripes of 15.5 um (35 bends), which the PCell counts as 558 um. LVS stopped
with "XR14 is rppd W=0.5 L=558 in the schematic and W=0.5 L=599.3 in the layout".

Magic measures the resistor along its whole path and counts each bend as 1.18 um of length (41.3 um
for 35 bends), while the PCell's length parameter covers the stripes only. The extracted netlist
takes Magic's length, so a layout drawn to the PCell's count would also simulate 7% high.

The stripes are now 14.35 um, so 36 x 14.35 um plus the bends give 557.9 um, within 0.1% of the
schematic. LVS matches, and the extracted resistor keeps the schematic's value in every bench.

End dummies of the mirror rows
------------------------------

The NB rows, the ITAIL row and the PB rail each have one dummy finger at both ends of their
diffusion, so the end units see the same diffusion and stress as the inner ones. The first cut tied
each dummy's gate to the supply (VSS or VDD) and its source and drain to the neighbouring strip,
for example VBC at the end of the upper NB row. LVS kept those dummies as extra devices (17 NMOS
against 14 in the schematic), because it drops a dummy only when every terminal is on one net.

Each dummy's gate now goes to the same net as its strips, so the dummy beside VBC has gate, source
and drain on VBC. It stays off (VGS = 0) and only adds a little capacitance to that net. Note that
the extraction hands a net's leftover diffusion area to one of its devices, often such a dummy (the
NMOS dummy on VPREP gets as = 16.8 pm², mostly from the PMOS diode's strips). That moves junction
area between the devices of one net, and the DC figures do not change.
