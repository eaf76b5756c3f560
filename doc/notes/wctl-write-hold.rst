Write hold of the register file
===============================

The first transistor-level run of the pattern bench at tt (commit ae4e2f9, the weight controller as
its Yosys netlist) read back the wrong code from every written word: 1 for +63, 2 for -1, 20 for
-42, 32 for -21. Each word held part of the code written one period after it (the bits that the two
codes share), and the cells then held those wrong codes exactly, so the DAC and cells were not at
fault.

Cause
  A word's latches were open for the low half of the period and took wdata_q, the write-data
  register clocked on the rising edge. The latches close at that same rising edge, through CLK's
  inverter, the write decoder and the word's gate, while wdata_q moves one clock-to-Q after it.
  Without the clock tree that the flow builds, the netlist's enable fell later than the data
  changed, so the latches took the next write's data. The Icarus bench on the gate-level netlist
  had shown the same thing with the kit's zero-delay models (doc/notes/wctl-gate-level.rst), and
  the routed block met hold only through its clock tree.

Fix
  The latches take their data from wdata_n, a copy of wdata_q made at the falling edge, when they
  open. The data then holds for half a period after they close, whatever the gate's delay. Seven
  flip-flops more; the RTL bench passes unchanged, because a write still lands at the falling edge.
  A short transistor-level check of wctl alone at tt (four writes, then their read-back on RDATA)
  then found every word written right.

Read port
  The same check read the fourth word back as the first one's code, although RDATA had shown the
  fourth word right while it was written. RDATA shared the refresh multiplexer, whose select flips
  at the very edges where RDATA and the DAC code register sample it, so both relied on the select's
  clock-to-Q beating the registers' hold in a netlist without a clock tree. RDATA now has a
  multiplexer of its own and takes the code at the WADDR of each rising edge, and the refresh
  multiplexer is held on the pointer, which moves half a period away from the DAC code's falling
  edge. This costs 95 cells (6,062 transistors in all, against 5,400), and the RTL bench passes with
  its model's read moved to match. The fixed netlist was not run again at transistor level before
  the CI run; the pattern bench there reads every word back at tt, ss_cold and ff_hot.
