Wrong grid point after the sweep's wrap
=======================================

The CI run of commit bb45084 failed the mismatch row: the linearity post script stopped on sample 23
(tt, 2.7 V, -20 C, seed 23) with "not a rectangular grid: 81 points on 10 x 10 levels, none at
x = -0.1, w = 0.2". In that sample's grid.txt the point meant for x = -100 mV, w = +200 mV read
x = -90.9 mV and w = +209.1 mV, so the bench node vref sat 9.1 mV off, and SUM was off with it.

Cause
  The grid is one two-level DC sweep, x inside and w outside. The first point of each new w row is
  solved from the last point of the previous row, a jump of 200 mV in x and 100 mV in w. At that
  point Newton didn't converge within ngspice's default of 50 iterations for a DC sweep point
  (itl2), dynamic gmin stepping failed, and true gmin stepping settled on a wrong solution. ngspice
  logged "singular matrix: check node xc.xs.f3" (a node inside the rppd feedback resistor) on the
  way. The other 80 points are right, and so is the circuit: the earlier draws of the mismatch run
  never hit it. The samples were drawn anew when the grid stimulus moved into benches/grid.inc,
  because that put the column instance ahead of the headroom monitors.

Fix
  itl2 = 200 in the two decks that run the grid, benches/linearity.sp and model/decks/grid.sp. In a
  copy of the failing sample folder, that point then converges without gmin stepping and reads
  -255.41 mV, the same as a run that solves each w row from its own operating point (a foreach over
  the weight levels). The other 80 points moved by less than 1 uV. With the deck option, `signoff sim
  signoff/biaxon.toml linearity --samples 30` gave 30 of 30 samples within the limit (sample 23 at
  4.18% FS) and the corner figures unchanged.

  We first set itl2 in the [spice] options of both configurations (commit d36f800). Its CI run then
  passed the mismatch row but stopped the phases bench at tt at 50.0009 us, at a clock edge, in the
  way of doc/notes/reference-timestep.rst. itl2 reaches the transient only through its operating
  point, so any change there can move the steps of a long transient and with them that Newton
  failure. The option therefore stays in the grid decks only, and the transients run as they did.
