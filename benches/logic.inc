* Logic rail and clock of the layer benches: 100 ohm and 2 ns edges, 1 pF of pad on each input
VDDL vddl 0 {vdd_logic}
VCLK clks 0 pulse(0 {vdd_logic} 0 2n 2n 498n 1u)
RCLK clks clk 100
CCLK clk 0 1p
CRDY ready 0 20f
