Operating point of the column in power-down
===========================================

The mac and wakeup benches at ss_cold stopped before the transient began. Every node of the column
became nan while ngspice searched for the operating point with PD high. The core alone in power-down
converged only by source stepping, and the whole column did not converge at all.

Cause
  In power-down many nodes were held only by leakage: the drain buses, the summer mirror nodes, the pair
  tails and the internal nodes of the op-amp. At -20 C on slow process that leakage is in the femtoamp
  range, so the nodes are nearly floating and the Newton iteration diverges.

First fix
  Every simulation ran with the ngspice option rshunt=1e12, a 1 Tohm resistor from each node to
  ground. It added about 1 nA to the power-down current and hid the cause.

Fix
  Every node that is left floating in power-down now has its own parking switch, and rshunt is gone
  from the simulator options. The array parks its own nodes, and bias parks the array's two
  precharge levels (VPRE at VSS, VPREP at VDD). The blocks around the array park the nodes below. Each amplifier tail goes to the rail that cuts its pair off,
  because the other rail would turn the pair on with tens of uA.

  ============  ==========================  =======  ===================================
  Block         Node                        Rail     Switch
  ============  ==========================  =======  ===================================
  sumamp        TAILP, PMOS pair tail       VSS      XSN3, NMOS 1u/1u on ENB
  bias          ITAIL, activation tail      VDD      XM18, PMOS 1u/1u on EN
  bias          E, source of follower XM9   VDD      XM17, PMOS 1u/1u on EN
  ============  ==========================  =======  ===================================

  E goes to VDD rather than VSS because XM9 has VREF on its gate and VDD on its drain, so a low E
  would turn it on. With E at VDD, XM9, XM10 and XM12 all carry nothing.

We looked for the remaining floating nodes with an operating point of the whole column in
power-down at ss_cold, without rshunt, on a scratch deck. Every node outside the standard cells
now sits within 20 mV of VSS, VDD, VREF or an input. The only intermediate nodes are the stack
nodes inside the sequencer's flip-flops and the tie cell.

With the benches' options (reltol=1e-4 method=gear) the power-down operating point converges at
tt, ss_cold, ff_hot and all eight crossing corners of benches/crossings.toml. ngspice gets
there by dynamic gmin stepping after plain Newton iteration fails, and none of the logs shows "gmin
stepping failed" or "Transient op started". This is worth checking after any change, because a
failed operating point turns silently into a transient one. The supply bench starts its
transient from that power-down state. At 85 C on typical process it gives 0.39 nA on the 3.3 V
rail, down from 1.46 nA with rshunt (`signoff sim signoff/biaxon.toml supply --corner tt
--samples 0`, schematic).
