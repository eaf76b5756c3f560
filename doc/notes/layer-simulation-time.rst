Simulation time of the stored layer
===================================

The stored-mode benches simulate the whole layer with its weight controller as the synthesised
netlist: 5,308 transistors of wctl, about 1,100 in the two columns as schematics, and about 2,000 in
the DAC, buffer, cells and level shifters. With the column's simulator options (reltol = 1e-4, gear,
the Sparse solver) and the column's blocks extracted, the pattern, storedmac and storedsupply benches
had not finished after signoff's 30-minute time-out at tt, and the storedwake bench stopped at
3.0009 us on "timestep too small" at a rising clock edge.

What we measured
  A 4 us transient of the stored layer with the columns as schematics took 626 s: 8,526 Newton
  iterations at 73 ms each (44 ms loading the devices, 20 ms factoring). wctl alone, clocked and
  refreshing, took 271 s for the same 4 us, about 430 accepted time points a microsecond, because
  every clock edge ripples through the clock tree, the pointer, the decoder and the read
  multiplexer. The time goes into the device count and the logic edges, not into the analog blocks.

  With KLU and reltol = 1e-3 the same 4 us took 195 s (5,156 iterations at 38 ms), and wctl alone
  105 s. A larger trtol (20) gained nothing more, and the clock as a plain pulse without corners
  inside its edges stopped on the time step again. The layer's mac bench (`signoff sim
  signoff/layer.toml layermac --corner tt --schematic`) gave the same figures with both settings to
  five digits (error_col_a_pct 0.46105 against 0.46107, error_col_b_pct 0.20006 against 0.19988).

  KLU did not hold up in the whole stored layer, though. Its operating point stopped on singular
  matrices (the noise nodes of the logic's PSP devices, which carry no DC conductance, and one
  tree node of the DAC) in two of four stored benches at tt, where the Sparse solver's gmin
  stepping had converged, so we kept the Sparse solver.

What we changed
  signoff/layer.toml runs with reltol = 1e-3 and the Sparse solver, the stored benches may take 90 minutes a run,
  and the layer's benches simulate the column's blocks as schematics (the column and each drawn
  block keep their own extracted sign-off). The clock of the layer benches keeps its 2 ns linear
  edges with a corner every 0.1 ns (benches/logic.inc), so the step stays short while the logic
  switches (doc/notes/reference-timestep.rst). The stored benches were cut to what their rows need:
  16 writes, one refresh pass, and two periods a measured vector.

  In that CI run, beside the column on three cores, the pattern run at ff_hot reached the bench's
  90-minute bound, and the storedmac runs at ss_cold and ff_hot were near it. The pattern, storedmac
  and storedwake benches therefore run outside CI, as `make stored` (benches/stored.toml), and
  their rows are listed in signoff/pending.

  In the first CI run of the layer (commit d715f9e) the pattern and storedmac runs at tt stopped
  on "timestep too small" at 12.2511 and 15.2509 us, a quarter period after a clock edge, where the
  write port's inputs change with plain 2 ns edges. It is the clock's failure again, at the logic's
  other inputs. The write-port, reset and power-down stimulus (tools/writes.py) now gives every
  edge a corner every 0.1 ns too; no CI run has confirmed the fix yet.

Status
  A stored bench still costs about a minute of CPU a simulated microsecond, so each runs for half an
  hour or more a corner (and wctl has since grown to 6,062 transistors, doc/notes/wctl-write-hold.rst), and CI cannot keep to its 30-minute aim with the layer. The CI time is in
  the README and in signoff/pending.
