Replica probes renamed to a node that does not exist
====================================================

With wref, bias and clamp extracted, the replica bench of biaxon stopped at its first operating
point: "singular matrix: check node xc.xr_drn", then gmin and source stepping failed, and the run
spent ten minutes at tt without a value. The same deck ran in signoff/wref.toml.

Cause
  The deck reads the replica drains through voltage-controlled sources on xc.xr.drn and xc.xr.drp
  (XC is the core, XR the wref inside it). signoff renames a probe xdut.x1.n to xdut.x1_n when xdut
  is an instance of an extracted cell, because an extracted cell is flat. It decides that from the
  instance line: any token on it equal to the cell's name counts. The core's line carries the net
  clamp, and clamp is an extracted cell in biaxon, so XC was taken for a clamp and the probes became
  xc.xr_drn, a node that no element touches. Found by reading the deck that signoff wrote
  (build/signoff/biaxon/spec/replica/tt/run.sp) and its renaming rule.

Fix
  The benches that instantiate the core (replica, loop, summation and the grid harness of linearity
  and foldback) name the clamp nets cl and clb, so no token of an instance line equals a cell's
  name. The probes stay xc.xr.drn and xc.xr.drp. With the whole column extracted, the replica bench
  at tt gives a phase margin of 66.8 to 77.8 deg and a drain margin of at least 568 mV, and runs in
  97 s (`signoff sim signoff/biaxon.toml replica --corner tt` on the tree committed as 1e7fd83). The linearity bench had met the same renaming on its
  probes inside the array (xc.xa.lp became xc.xa_lp), through the core's line in benches/grid.inc,
  and now gives 2.39 % FS at tt (the same command for linearity). The rule in signoff is listed in signoff/pending as a tool row,
  since signoff is not the project's to change.
