* biaxon summation: eight equal full-scale synapses against eight times one
.include ../analog/core.spice
.include common.inc

* enabled, clamp open (nets cl and clb: no net is named like a cell, see doc/notes/probe-rename.rst)
VEN en 0 {vdd}
VENB enb 0 0
VCL cl 0 0
VCLB clb 0 {vdd}
VHD hold 0 0
VHDB holdb 0 {vdd}

* x = +100 mV on every input, weight of synapse 0 apart from the rest
VX xin mid 0.1
VW0 w0 mid 0
VWR wr mid 0
RI0 xin vin0 1k
RI1 xin vin1 1k
RI2 xin vin2 1k
RI3 xin vin3 1k
RI4 xin vin4 1k
RI5 xin vin5 1k
RI6 xin vin6 1k
RI7 xin vin7 1k
RW0 w0 vw0 1k
RW1 wr vw1 1k
RW2 wr vw2 1k
RW3 wr vw3 1k
RW4 wr vw4 1k
RW5 wr vw5 1k
RW6 wr vw6 1k
RW7 wr vw7 1k

XC vdd 0 vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 en enb cl clb hold holdb sumf sumf sum sn sn sp sp actp actn core

.control
* results of each op live in their own plot, so they are carried in variables
op
let out = v(sum) - v(vref)
set v0 = $&out
alter VW0 dc = 0.4
op
let out = v(sum) - v(vref)
set v1 = $&out
alter VWR dc = 0.4
op
let out = v(sum) - v(vref)
set v8 = $&out
let err = 100 * abs((($v8) - ($v0)) / (8 * (($v1) - ($v0))) - 1)
echo "zero_weight_v = $v0"
echo "one_synapse_v = $v1"
echo "eight_synapses_v = $v8"
echo "sum_error_pct = $&err"
.endc
