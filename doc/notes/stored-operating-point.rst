Operating point of the stored layer
===================================

The first run of the pattern bench at tt (the layer with its storage, wctl as its synthesised
netlist) stopped before time zero. Dynamic gmin stepping, true gmin stepping and source stepping all
failed, the transient operating point stopped on "timestep too small", and every node read nan.

Cause
  In power-down every write gate is open, so each VW node is held only by the picoamperes that leak
  through its gate and dummies. The kit's PSP devices get no gmin from the simulator, so those sixteen
  nodes have almost no conductance to anything, and the solver cannot settle them. A bench with the
  sixteen cells, the parked buffer and the DAC alone failed the same way, while the layer without the
  storage converged by dynamic gmin stepping.

Fix
  benches/cells.inc gives every VW node an initial condition at VREF ({vdd/2}), the state of a storage
  capacitor that holds no charge, which is where a cell stands after power-up. The initial condition
  only holds the node during the operating point, so the first refresh pass still writes every cell.
  With it the operating point of the whole stored layer converges by dynamic gmin stepping at tt in
  about two minutes. No simulator shunt (rshunt) is used.
