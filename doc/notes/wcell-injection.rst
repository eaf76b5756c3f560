Weight cell charge injection
============================

The first storage cell drove its NMOS gate and PMOS dummy from WS and its PMOS gate and NMOS
dummy from WSB, as a plain transmission gate with antiphase dummies would be. The wcell bench
measured -5.4 to -5.5 mV of injection at tt, against a limit of 1 mV.

Cause
  When a strobe ends, the level shifter's OUTB rises about 7 ns before OUT falls. Every rising
  gate in the cell (PMOS gate off, NMOS dummy on) moved first, while the NMOS gate still tied VW
  to the write line, and the buffer took back only part of that step in 7 ns. Then every falling
  gate (NMOS gate off, PMOS dummy on) moved together, and their charges added on VW instead of
  cancelling.

Fix
  The cell makes its own complement WX of WS with a small hv inverter, and every gate and dummy
  switches from WS and WX, about a nanosecond apart. The cell has no WSB port, and the
  strobe shifters' OUTB outputs are left unloaded. The wcell bench now gives 0.05 to 0.08 mV at tt, ss_cold, ff_hot, sf_cold and
  fs_hot, and 0.003 to 0.16 mV over 20 mismatch samples at tt.
