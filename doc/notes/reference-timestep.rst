Timestep failures on VREF at clock edges
========================================

The wakeup bench at ss, 2.7 V, 85 C and the mac bench at ss, 3.6 V, -20 C stopped with "timestep
too small, trouble with node vref" at a 2 ns clock edge. After the power-down parking switches went
in and rshunt came out of the options, both runs went through, but the phases bench at ff_hot
stopped in the same way at 91.0009 us, in the middle of the second rising clock edge after PD fell:

    doAnalyses: TRAN:  Timestep too small; time = 9.10009e-05, timestep = 1.25e-20: trouble with node "vref"

Nothing on the 3.3 V side switches at that edge, since the sequencer only moves its two
synchroniser flip-flops, and a short deck that starts with the same wake-up at the same phase
runs through. The failure depends on the step history of a long run, not on a circuit event.

Cause
  We did not trace the solver step by step, and the explanation below fits what we saw. The
  harness put an ideal 2 nF straight on vref. At a clock edge ngspice cuts its step to a few
  picoseconds to follow the logic cells, and the capacitor's companion conductance C/h grows to
  thousands of siemens, against microsiemens for everything else on the node. The Newton step on
  vref then fails its tolerance, the step is cut again, which makes the imbalance worse, until the
  step underflows. Neither a clamp charge nor the divider is at fault; the charge injected at
  the clamp edges moves vref by well under 1 mV.

Fix
  The decoupling capacitor in benches/common.inc now has 1 ohm in series (RESR), about what a
  2 nF ceramic part and its trace have. Above a few hundred megahertz vref then looks resistive,
  so the step can shrink without the matrix becoming stiff. No maximum time step was set. The same
  phases run at ff_hot, copied from its run folder with only the series resistor added, went past
  91 us and finished (scratch copy of the signoff run). A wake-up current of 100 uA into vref
  gives 0.1 mV across the resistor for a few nanoseconds only, so the vref_shift row still sees the
  charge on the capacitor. Its figures after the change are in crossings-column.rst.
