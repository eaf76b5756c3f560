* Logic rail and clock of the layer benches: 100 ohm and 2 ns edges, 1 pF of pad on each input
VDDL vddl 0 {vdd_logic}
* The clock's linear edges carry a corner every 0.1 ns, so the time step stays short while the clock
* tree and the flip-flops switch. One step across a whole edge let Newton wander between the two
* solutions of a closing latch and reach NaN in the kit's PSP models, which have no voltage limiting
* (doc/notes/reference-timestep.rst, doc/notes/stored-timestep.rst).
VCLK clks 0 pwl(0.0n 0 0.1n {0.05*vdd_logic} 0.2n {0.1*vdd_logic} 0.3n {0.15*vdd_logic} 0.4n {0.2*vdd_logic} 0.5n {0.25*vdd_logic} 0.6n {0.3*vdd_logic} 0.7n {0.35*vdd_logic} 0.8n {0.4*vdd_logic} 0.9n {0.45*vdd_logic} 1.0n {0.5*vdd_logic} 1.1n {0.55*vdd_logic} 1.2n {0.6*vdd_logic} 1.3n {0.65*vdd_logic} 1.4n {0.7*vdd_logic} 1.5n {0.75*vdd_logic} 1.6n {0.8*vdd_logic} 1.7n {0.85*vdd_logic} 1.8n {0.9*vdd_logic} 1.9n {0.95*vdd_logic} 2.0n {vdd_logic} 500.0n {vdd_logic} 500.1n {0.95*vdd_logic} 500.2n {0.9*vdd_logic} 500.3n {0.85*vdd_logic} 500.4n {0.8*vdd_logic} 500.5n {0.75*vdd_logic} 500.6n {0.7*vdd_logic} 500.7n {0.65*vdd_logic} 500.8n {0.6*vdd_logic} 500.9n {0.55*vdd_logic} 501.0n {0.5*vdd_logic} 501.1n {0.44999999999999996*vdd_logic} 501.2n {0.4*vdd_logic} 501.3n {0.35*vdd_logic} 501.4n {0.30000000000000004*vdd_logic} 501.5n {0.25*vdd_logic} 501.6n {0.19999999999999996*vdd_logic} 501.7n {0.15000000000000002*vdd_logic} 501.8n {0.09999999999999998*vdd_logic} 501.9n {0.050000000000000044*vdd_logic} 502.0n 0 1000n 0) r=0
RCLK clks clk 100
CCLK clk 0 1p
CRDY ready 0 20f
