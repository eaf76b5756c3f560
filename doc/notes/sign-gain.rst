Gain of the two weight signs
============================

The NMOS converter branch sets the gain for positive weights and the PMOS branch for negative ones,
so the ratio of the two gains follows the ratio of the two square roots of beta over process. We
read the ratio off the 9 x 9 grid as the change of the slope d SUM / d x from zero weight to
w = -400 mV, over the change from zero weight to w = +400 mV (sign_gain_ratio, printed by the
linearity bench and held within 3% of 1 by the project's row sign_gain). Subtracting the
zero-weight slope matters: a plain ratio of the slopes at the two ends also counts the small
coupling of x to the output at zero weight, and read 1.063 at ss_cold on the first cut, where the
gain ratio itself was 1.047 (1.013 at tt and 0.994 at ff_hot).

Three attempts are recorded here. The figures are from the schematic, by
`signoff sim signoff/biaxon.toml linearity --samples 0` at the locked corners and by
`signoff sim benches/crossings.toml linearity --samples 0` at the crossings.

Attempt 1: both branches conducting over the whole weight range
  With a standing overdrive V0 above 400 mV both branches would conduct everywhere, and the gain
  would be the sum of the two root betas for either sign. The headroom at 2.7 V does not allow it.
  At ss_cold the PMOS converter source SP sits at 2.333 V with V0 near 0.06 V (operating point of the
  linearity deck at w = 0), 0.37 V below VDD, and a V0 of 0.45 V would put SP at about 2.78 V,
  above the supply. The NMOS side would need SN at about 0.05 V. A middle course (V0 near 0.3 V)
  leaves a region of doubled slope for weights smaller than V0, which the standing-current sweep had already shown
  costs linearity. Not pursued.

Attempt 2: the NWell bias of the PMOS converters as a gain knob
  The slope factor of the PMOS branch depends on its source-to-well voltage, and the replica shares
  the well, so V0 follows. In a scratch deck at ss_cold with the converter and replica wells moved
  from 2.7 V down to 2.1 V, the ratio of root-slope gains moved from 1.034 to 1.048, that is 1.4% in
  the wrong direction for that corner, and the well cannot go above VDD. Not pursued.

Attempt 3: the PMOS converter width centred over the corners
  The PMOS converter went from 1.8 to 1.72 um (and its replica from 28.8 to 27.52 um), which
  centres the ratio between ss_cold and ff_hot. The ratio is now 0.994 at tt, 1.026 at ss_cold and
  0.976 at ff_hot, inside the 3% at the three locked corners. At the crossings it is 1.046 at
  sf_cold and 0.961 at fs_hot, outside the 3%, because those corners move the two betas apart in
  opposite directions and no single width can follow them.

What is left is a servo that refers the PMOS branch's gain to the NMOS branch, for example an
NMOS and a PMOS converter copy at equal and opposite weights in wref whose currents are compared,
steering a fraction of every tail-B current. It is not built. The misses at sf_cold and fs_hot are
listed in signoff/pending. A full-scale vector of one sign misses the ideal sum by about the gain
error, so about 4.6% FS at sf_cold, still inside the 8% of the specification.
