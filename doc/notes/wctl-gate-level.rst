Weight controller at gate level in Icarus
=========================================

The testbench (tb/wctl_tb.sv, with GATE and HOLD=131072 defined) was run on the synthesised netlist
build/wctl/wctl_synth.v with the kit's Verilog models (sg13g2_udp.v and sg13g2_stdcell.v). It
compiles and runs, but fails from the first write on: a word's latch takes the next period's WDATA
instead of its own code.

The kit's models have zero delays. At the rising edge the word's latch enable falls (CLK through an
inverter and the gating cell) in the same time step as wdata_q changes (CLK through two buffers and the
flip-flop), and the latch primitive sees its D change before its gate close. In the cells the enable
falls first, and the routed block has positive hold on those latches (hold_slack_ns 0.107 at the fast
corner). An SDF from OpenSTA at the typical corner, read with -gspecify, left the result unchanged,
because Icarus could not place most of its entries on these models.

Open
  The runner (tb/icarus.sh wctl) simulates the RTL only. The gate-level netlist is checked by the flow's
  timing and by the transistor-level benches that use build/wctl/wctl.spice.
