# Yosys synthesis of the weight controller to sg13g2_stdcell
yosys -import

set liberty $::env(WCTL_LIBERTY)
set out_dir $::env(WCTL_OUT)

read_slang rtl/wctl.sv
hierarchy -check -top wctl
read_liberty -lib $liberty

synth -top wctl -flatten

# Technology mapping
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty
opt_clean -purge

# Clock buffer
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK
clkbufmap -buf sg13g2_buf_4 X:A

# Constants and port feed-throughs
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

yosys rename -enumerate
check -assert
stat -liberty $liberty

# The Verilog keeps the buses for the gate-level bench; the SPICE writer wants one bit a port.
write_verilog -noattr $out_dir/wctl_synth.v
splitnets -ports
opt_clean -purge
write_json $out_dir/wctl_synth.json
