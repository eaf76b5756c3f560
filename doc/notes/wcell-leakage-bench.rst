Leakage bench convergence
=========================

The leakage bench first ran operating points of the parked cell with abstol of 0.1 fA and gmin
down to 1e-18 S. Several of them failed and fell back to a transient start without notice. At
ff_hot one such run read 6.9 pA with VW at VREF - 0.4 V, and another 14 pA with VW at VREF, while
converged points on either side read near 1 pA, which no junction does.

Fix
  The bench sweeps VW in one dc run with abstol of 10 fA and gmin of 1 fS, far below the 3.5 pA
  limit, so each level starts from the last one's solution. The write line is held by the parked
  buffer itself, with bias parked too. At ff_hot it reads 1.086 pA at VREF - 0.4 V, the largest of
  the three levels, the same as the converged operating points gave.
