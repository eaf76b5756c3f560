Timestep failures at logic edges
================================

Long column runs sometimes stopped with "timestep too small", the step collapsing to 1.25e-20 s.
The first cut failed this way in the wakeup bench at ss, 2.7 V, 85 C and in the mac bench at ss,
3.6 V, -20 C. After the parking switches went in, the failure moved to other runs, always in the
middle of a 2 ns logic edge:

==========================  ===========  ================  =============
Run                         Time, us     Edge              Node named
==========================  ===========  ================  =============
phases, ff_hot              91.0009      CLK rising        vref
supply, ss_cold at 85 C     29.0009      CLK rising        vref
wakeup, ff_cold_high        58.2506      PD falling        vref
==========================  ===========  ================  =============

What we found
  We reproduced the last two from copies of their run folders (about 1 and 2.5 minutes each) and
  changed one thing at a time. The node that ngspice names is not the cause. With the 2 nF on vref
  and the 200 fF on the bench's bias mirror cut to 1 fF, the wakeup run still failed at the same
  instant on vref. Moving the divider behind the capacitor's series resistance made it fail at the
  same instant on pbg, and a 10 ohm series resistance made it fail at an earlier clock edge. These
  are top-level bench nodes, which ngspice checks first. The step collapses at the moment a logic
  input crosses the threshold of the sequencer's cells, and it never recovers as the step shrinks.
  We have not found the device or node that stops the Newton iteration there. The stack node in
  one of the flip-flops (the one ngspice reports as singular in the operating point) is a suspect.

What we changed
  Each logic input of the benches now carries 1 pF of pad capacitance behind its 100 ohm (CCLK,
  CPD), which a real pad and its ESD structure have, and the decoupling capacitor of vref has 1 ohm
  in series (RESR in benches/common.inc). Both reproduced runs then went through, and so did the
  trapezoidal method, which we did not adopt, because it would only hide the problem. No maximum
  time step is set.

Status
  With those changes, 42 of the 44 column transients of crossings-column.rst ran, but the phases
  bench stopped at sf_cold (69.001 us, CLK rising, vref named) and at fs_hot (70.5011 us, CLK
  falling, vref named). After the output hold, precharge and bleeds went in, the phases bench was run
  again at those two crossings (`signoff sim benches/crossings.toml phases --corner sf_cold,fs_hot
  --samples 0`, commit e63d962). fs_hot now runs through (settle_error_pct 0.41 to 0.47), and sf_cold
  stops at 70.0011 us, 1.1 ns into the second rising clock edge of the fourth wake-up.

Cause found at sf_cold
  We traced that run in copies of its folder, with a small LD_PRELOAD hook around the OSDI models'
  evaluation that logs each step attempt, Newton iteration and device terminal voltage. ngspice had
  grown the step to about 0.45 ns on the linear clock ramp, and that one step covers the switching
  of the whole clock tree and the capture in the first synchroniser flip-flop. The second
  flip-flop then sees its D input change within the same step in which its clock closes the master
  latch, where the latch equations have two solutions. Newton wanders between them, the stack nodes
  of two sg13g2_dfrbpq_1 cells leave the rails (10 to 13 V, and -4 to -8 V), and since the PSP
  models under OSDI do no voltage limiting between iterations, the iterate reaches 1e3 to 1e4 V by
  iteration 65 and NaN after it. Every retry with a smaller step starts from that NaN, so no step can
  converge. vref is named only because it is the first node that no source fixes (with ngdebug,
  ngspice reports "node vref is nan"). The sequencer netlist matches the kit's cells and pin order.

  At earlier edges of the same run, ten attempts went above 10 V in flip-flop stack nodes and
  recovered. 1 fF on every internal node of the flip-flops let the run finish, as did 1 fF on the
  wired nodes alone or on the stack nodes alone, but each still had attempts of 236 to 414 V, and
  1 fF on the level shifters' internal nodes moved the stop to 111.001 us. So such capacitances only
  change which attempt is lucky, and we did not adopt any of them. Only solver measures reach the
  mechanism (a maximum step across logic edges, the trapezoidal method, or a simulator that restarts
  a failed step from its last good solution). We set none of them, because they would hide the same
  divergence in the runs that sign off. The case stays listed in signoff/pending.

  The same failure can appear at a locked corner when anything moves the transient's steps. With
  itl2 = 200 set for every deck (commit d36f800), the phases bench stopped at tt at 50.0009 us, at a
  clock edge, in CI (doc/notes/dc-sweep-wrap.rst). The locked-corner transients ran through before
  and after that commit, but the margin is numerical, not a property of the circuit.

Next step
  One run points at the stimulus. In a copy of the failing sf_cold folder, the clock's 2 ns linear
  edges were replaced by raised-cosine edges of the same length, written as a repeating PWL with a
  point every 0.1 ns, so that ngspice must place steps across each edge. That run went through to
  148.4 us, with about three times the data rows. It was not run at any other corner, nor with its
  figures compared, so the benches keep the linear edges for now.
