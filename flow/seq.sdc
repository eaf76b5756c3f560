# Sequencer constraints, 1 MHz on CLK

source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# At 1 MHz we give the outside a fifth of the period on either side (200 ns)
# and ask for no hold from it. The delays count from the mean clock arrival at
# the registers once the tree is built.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200 [get_ports PD]
set_input_delay {*}$outside -min 0 [get_ports PD]
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# PD is asynchronous to CLK and its release may land on any edge. Only the
# first synchroniser stage can then go metastable, because every other register
# has its reset value on D at that edge, so removal and hold from PD are not
# checked. Recovery keeps the 200 ns budget above.
set_false_path -hold -from [get_ports PD]
