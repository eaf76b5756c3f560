Late settling at -50 mV weight on slow process
==============================================

The wakeup bench at ss_cold misses ready_settled in its fifth wake-up, where every weight is at
-50 mV and every input at +100 mV. SUM is still 11.5 % of its final swing away when READY rises
(`signoff sim signoff/biaxon.toml wakeup --corner ss_cold --samples 0`, schematic blocks around
the extracted array). The other four wake-ups settle to 0.009 % or better.

Cause
  In the new array each converter parks its I1 mirror gate (D2) at VSS in power-down. At w = -50 mV
  the I1 branch carries only a few tens of nanoamps at ss_cold, and that current has to charge D2
  and the gates of the four tail units from 0 V to about 0.58 V. A scratch copy of the run, with
  a single wake-up at -50 mV, shows D2 of converter 0 at 0.30 V 3.25 us after PD falls, 0.52 V at
  4.25 us and 0.58 V only at 5.25 us. SUM follows it, from -0.105 V before READY to -0.083 V
  after it. The replica nodes SN and SP, the I2 gate D9 and the summer mirror are steady by then.

  The same scratch run with the op-amp, bias and activation of the first cut (and rshunt) gives
  the same waveform to within 1 mV, so the parking of the op-amp tail, the activation tail and
  node E does not cause it.

Status
  Fixed in the array. Its converter mirror gates are now precharged from bias (VPRE, VPREP) to
  their standing level while the clamp is closed, in place of parking at the rails. The same
  wakeup run then gives 0.34 % at ss_cold in its worst wake-up. Every wake-up now settles to
  at most 0.3 to 0.6 % at READY at the three corners, against 0.01 to 0.1 % before. That leaves
  less than half of the 1 % limit as margin (figures in crossings-column.rst).
