Output fold-back past the input range
=====================================

With every weight at full scale and the inputs driven past their ±100 mV range, SUM first rose and
then fell again. At ss_cold with all weights at +400 mV, SUM - VREF peaked at +1.15 V at x = +0.24 V
and fell to +0.51 V at x = +0.30 V. With all weights at -400 mV and x = -0.30 V it fell back to
+0.25 V, and the activation with it, from +0.906 V to +0.747 V. A sensor input beyond its range
then gave a weaker neuron output than one inside it.

Cause
  The op-amp's only pull-up was its 35 uA class-A source. Once the array sank more than that from
  SUMN, the loop lost control while SUM was still inside its swing. SUM then sat at SUMN + 35 uA x Rf,
  and SUMN was dragged below VREF by the array, so SUM fell as the array current grew.

Fix
  The source is now 14 units of the 5 uA reference (70 uA), and the driver is doubled to 20u/2u so
  its VGS stays at the mirror level. The current that Rf can take with SUM at its top rail is about
  34 uA at ss_cold, 44 uA at tt and 54 uA at ff_hot, so the amplifier now rails in voltage before it
  runs out of current, and SUM stays at the rail however far the inputs go. The active current rises
  by 35 uA. The loop's phase margin went up, from 81 to 88 degrees at tt (loop bench, schematic).

  A railed output still sags a little as the array current grows, because the source is then in
  triode. At ss_cold the largest fall against the weighted sum is 3.7 mV (0.7% of the 564 mV full
  scale), and the activation falls by 0.03 mV. The fold-back bench (benches/foldback.sp, a DC sweep of
  x over ±300 mV at w = ±400 mV) counts a fall of more than 1% FS as a reversal, the accuracy that
  SUM is held to at READY. With the old source it counts 2 reversals of SUM and 1 of the activation
  at ss_cold, with the new one none at ss_cold and ff_hot.

Runs
  `signoff sim signoff/biaxon.toml foldback --corner ss_cold --schematic` and the same at ff_hot,
  on commit 8b6f2c6 with the bench added (old source) and on the commit that doubled the source.
  The sign-off figures of the rows sum_monotonic and act_monotonic come from the extracted column.
