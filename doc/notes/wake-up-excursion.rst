SUM excursion at wake-up
========================

At every wake-up, zero weight included, SUM rose about 1 V above VREF within 0.1 us of PD falling
and the activation saturated. SUM came back to VREF about 0.75 us after PD fell, well before the
clamp opens, so READY and the settling figures did not show it. The wakeup bench now prints the
largest distance of SUM outside the band between VREF and its final value, from PD falling to
READY (sum_excursion_mv). The row sum_excursion holds it to 25 mV, about 5 % of full scale, which
keeps the activation in its linear range so that nothing downstream sees a false output before READY.

Cause
  In power-down the driver gate D1 is parked at VSS and SUM is held at VREF, so the Miller
  capacitor (1.7 pF from D1 to the output) holds about VREF. In operation it holds VREF minus the
  driver's VGS, about 0.7 V. When EN rises, the class-A source (35 uA) and the pair tail start
  together, but the driver stays off until D1 reaches its threshold. Until then nothing can sink
  current at the output. The source charges it, and the Miller capacitor couples every step of D1
  into the output. This is a positive feedback loop while the driver is off: the output rises, SUMN
  follows through the closed clamp gate, the pair steers its whole tail into D1, and D1 lifts the
  output further. Once the driver conducts, the output slews back at the tail current over the
  Miller capacitor (2.9 V/us), which takes about 0.3 us. A scratch deck at tt shows SUM at +0.92 V,
  D1 at 1.0 V and D2 still at 0.03 V, 0.15 us after PD falls.

What we tried
  A 0.5 us RC (rhigh and MIM) on the class-A source gate, so the source comes up after the driver.
  The peak at tt fell to +0.53 V, because the Miller coupling of D1 stays. At ss_cold the weak source
  could not supply the array's bus current while the summer cascodes were still off, and SUM sat
  0.46 V below VREF for 0.5 us, so the RC was dropped.

  A series gate between the op-amp output and SUM, open while the clamp is closed, with SUM held at
  VREF and SUMN shorted to the op-amp output. SUM then stayed within 40 mV (tt) and 64 mV
  (ss_cold) of VREF, but the op-amp's own start-up transient drove about 20 uA through Rf into
  VREF and moved it by 2 mV, twice the vref_shift limit.

Status
  The output is now held at VREF behind a series gate until edge 4, with Rf fed from the op-amp
  side of that gate (commit 9bbfe10). The op-amp's start-up no longer
  reaches SUM, and the excursion fell from about 1 V to the figures below (crossings-column.rst).

  ========  ==============  ===================================================
  Corner    Excursion, mV   Where
  ========  ==============  ===================================================
  tt        26.2            zero-weight wake-up, the dip at edge 3
  ss_cold   14.8            full-scale wake-up
  ff_hot    42.6            zero-weight wake-up, ringing when the hold closes
  ========  ==============  ===================================================

  Two parts remain, both visible in the ff_hot run. At edge 3 the VREF gate opens and its charge
  pulls the floating SUM down by 19 mV (tt) to 23 mV (ff_hot), where it stays until edge 4. At
  edge 4 the series gate closes while the level shifter's outputs are both high for about 10 ns,
  and SUM rings by +41 and -43 mV for about 30 ns before it settles. The row is missed at tt and
  ff_hot. Charge compensation of the VREF gate and a hold gate that closes on one clean edge are
  the next steps.

  Both parts were then reduced (commit 72c9be6): the VREF gate went to minimum size, the series
  gate to 0.5u/2u and 1u/2u, and a 200 fF MIM capacitor holds SUM (doc/notes/output-hold.rst). The
  CI run of that commit gives 4.8 mV at tt, 3.8 mV at ss_cold and 6.2 mV at ff_hot, and the row is
  met at the three corners. The table above is from before that change.
