Converter law of the model
==========================

The first fit of the model used the plain square law for each converter branch,
I = beta/2 (w + V0 - dVT)^2 / (1 + theta (w + V0 - dVT)), zero below threshold, fitted on the square
root of the branch current with the points near zero weight counted five times. At tt
(`signoff sim signoff/biaxon.toml model --corner tt`, extracted array, on the working tree that
became commit e63d962) the model bench printed
error_delta_pct = 2.78, against the row's 1.5, and the fitted tails missed the transistors' by up to
5.1% of the full-scale tail.

Cause
  The square root of the branch current is not a straight line in w near zero weight. Its slope
  grows from 195 to 252 (nA)^0.5 per 100 mV between w = 0 and w = +0.5 V, because the standing
  current of about 60 nA (V0 = 0.1 V, only about three times nUT) sits in moderate inversion. A
  square law can only follow that with a negative mobility term, so theta went to zero and the fit
  traded the standing current (14% high) against the full-scale current (5% low). The pairs' beta at
  24 tail levels was not the problem.

Fix
  The overdrive is smoothed as in the EKV model, v = 2 nUT ln(1 + exp((w + V0 - dVT) / 2 nUT)), with
  nUT fitted for each branch. This is the plain overdrive in strong inversion and an exponential tail
  below threshold. The tails now fit within 1.1% at tt (1.4% at ss_cold, 0.8% at ff_hot), and
  error_delta_pct is 0.60 at tt, 0.75 at ss_cold and 0.52 at ff_hot (the same command at all three
  corners, and the CI run of commit 5ee4e3b). theta still fits to zero at every corner. The long 1u/7u and 1.72u/4u converter devices
  see little mobility degradation at these currents.

  The tail mirror was at first fitted as a straight line through the large tails, which put the
  bleed at -8 nA and gave a cut-off branch a 31 nA tail. It is now fitted on the relative error of
  every tail above 2% of the standing one, and reads the 2 nA bleed.
