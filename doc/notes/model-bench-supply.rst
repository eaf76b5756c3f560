Supply of the model bench's core decks
======================================

The first run of the model bench at all three corners (`signoff sim signoff/biaxon.toml model`, on
the working tree that became commit e63d962) gave error_delta_pct = 99.4 at ss_cold and 6.0
at ff_hot, with a PMOS threshold offset of -240 mV at ss_cold and a summer gain of 0.10 from DP.

Cause
  The model bench writes its own decks, which include the shared bench harness benches/common.inc.
  That file sets .param vdd=3.3 for the ordinary benches, where signoff replaces it with the corner's
  supply. In a command bench nothing replaces it, and the harness came after the corner's header, so
  the core ran at 3.3 V at every corner. The block sweeps, biased from the core's operating point,
  then ran at the corner's own supply with a PMOS source voltage (SP = 2.72 V) above the 2.7 V rail.

Fix
  The grid and noise decks include the corner's header after the harness, so the corner's vdd wins
  (ngspice keeps the last .param of a name). With that, ss_cold and ff_hot read 0.75 and 0.52, and
  the transistor grid errors equal those of the linearity bench at each corner.
