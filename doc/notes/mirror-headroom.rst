Summer mirror headroom
======================

The PMOS cascode mirror of the summer (M3 and M5 with their cascodes M4 and M6) had no headroom
left at the grid extremes. At ss_cold with x = +100 mV and w = -400 mV, M3 and M5 had
VDS - VDSsat = -10 mV, and the cascode M4 had -12 mV at ff_hot with small weights. The grid error
still passed, because both sides of the mirror saw the same VDS, but nothing was left for mismatch,
extraction or a supply drop.

Cause
  VBC was one PMOS diode (1u/3u at 1 uA) below VDD, about VT + 0.2 V. That is too little for M3 at
  the top of the current range and, at ff_hot, too much for M4 at the bottom of it. The mirror
  current runs from about 1.5 uA (small weights) to 40 uA (full scale), and at ff_hot the window
  between the two limits was only about 40 mV wide, whatever VBC was. A sweep of VBC as an ideal
  scratch source showed this at tt, ss_cold and ff_hot.

Fix
  Each drain bus now carries a standing 20 uA from the NB rail (summer M7 and M8), so the mirror
  never drops into weak inversion, where its gate voltage stops moving with current. That widened
  the ff_hot window to about 270 mV. The mirror went to 60u/2u (a larger overdrive lifts LP at small
  currents) and the cascodes to 80u/1u. VBC is now the same diode plus a 290 kohm rppd (1 uA), a drop
  of about VT + 0.5 V that follows VT over process. An rhigh resistor was tried first, but its
  spread (1020 to 1700 ohm a square) moved the window by 80 mV between the ff_hot and ff_hot_wcs
  crossings, and the rppd (234 to 286) keeps it in place.

The linearity bench now prints the least margin of the four devices over the grid
(mirror_margin_mv, held at 100 mV or more by the project's row mirror_headroom). Monitor copies of
the four devices in the bench read VDS - VDSsat from the array's nets, so the figure holds for the
extracted array as well. On the schematic, `signoff sim benches/crossings.toml linearity --corner
tt,ss_cold,ff_hot,ff_hot_wcs,ff_hot_low,ss_hot_low,ss_cold_high,ff_cold_high,ss_cold_bcs,sf_cold,fs_hot
--samples 0` gave 130.9 mV at tt, 138.5 at ss_cold and 119.1 at ff_hot, and 100.7 to 142.6 mV at the
crossings, the least at ss_cold_bcs.

The standing current costs 40 uA of supply current. The active current moves above the stretch
limit of 150 uA, well inside the binding 400 uA.
