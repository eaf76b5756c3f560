Supply bench stalled on the extracted column
============================================

With every analog block extracted, the supply bench at tt (27 C) had not finished after signoff's
30 minutes (`signoff sim signoff/biaxon.toml supply --corner tt` on commit b721335), while its 85 C run took 3.5 minutes and the schematic column 5 minutes for both.

Cause
  The bench took its current averages as `.meas tran ipd_na avg par('-1e9*i(VDD)')`. ngspice turns
  each par() expression of a .meas into a B source inside the circuit, so the matrix carried nodes
  at 1e9 times the logic and supply currents (over 1e5 V while the column is active, with the clock
  edges' current spikes on top). The same deck with these lines removed ran to 32 us in 2.6 minutes,
  and up to 28 us the column's own nodes (SUM, SUMF, VREF, the supply current) showed nothing
  unusual, about 225 time points a microsecond. Found by running the deck signoff wrote to shorter
  stop times (4, 12, 24, 28 and 32 us) with and without the measures.

Fix
  The bench averages i(VDD) and i(VDDL) themselves and scales the averages in `.meas ... param=`,
  which is evaluated after the run. The figures are the same to the last printed digit at 85 C
  (0.44458 nA in power-down, 193.42 and 208.95 uA active), and both runs at tt take 2.5 minutes
  (the same command with two cores, on the tree committed as dd46fd4). mac keeps its par('v(sum)-v(vref)') measures, which
  only subtract two node voltages.
