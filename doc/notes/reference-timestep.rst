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
  Not solved. With those changes, 42 of the 44 column transients of crossings-column.rst ran, but
  the phases bench stopped at sf_cold (69.001 us, CLK rising, vref named) and at fs_hot
  (70.5011 us, CLK falling, vref named). The pad and series capacitances are realistic and stay,
  but they are not the cure. The next step is to find the node that stops the Newton iteration,
  by giving the sequencer cells' internal nodes their extracted wire capacitance in a copy of a
  failing run.
