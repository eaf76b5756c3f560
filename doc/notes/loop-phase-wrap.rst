Phase margin read past a wrap
=============================

A planted fault with the Miller network on the op-amp's mirror diode (an unstable loop) passed the
loop bench with pm_deg = 338.7 at tt (`signoff sim signoff/biaxon.toml loop --corner tt` on a
patched copy). The loop gain's phase at crossover had come out as +158.7 degrees, and the bench took
the margin as 180 plus that phase.

Cause
  The continuous phase of the loop gain starts at 0 at DC, and a loop that crosses unity after its
  phase has passed -180 can read anywhere above it once the unwrapping has gone round. The margin was
  never brought back into range.

Fix
  The loop and replica benches now fold the margin into (-180, 180], so the same fault reads
  -21.3 degrees and fails the row sumamp_phase_margin. The fault is kept as a [[fault]] of
  signoff/biaxon.toml. The unpatched loop reads 81.7 to 85.6 degrees at tt, as before.
