# Weight controller constraints, 1 MHz on CLK

source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# A fifth of the period on either side of the block (200 ns), no hold asked of
# the outside, counted from the mean clock arrival once the tree is built.
set outside [at_mean_arrival clk]
set inputs [get_ports {PD RST RUN RDY_IN WE WADDR* WDATA*}]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# PD, RST and the fall of RUN are asynchronous to CLK. PD meets only its
# synchroniser, RST only reset pins and the latches it opens, and RUN a single
# register and the strobe gates, so removal and hold from them are not checked.
set_false_path -hold -from [get_ports {PD RST RUN}]
