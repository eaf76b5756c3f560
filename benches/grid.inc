* Grid stimulus of the column core, shared by the linearity and model benches

* enabled, clamp open (nets cl and clb: no net is named like a cell, see doc/notes/probe-rename.rst)
VEN en 0 {vdd}
VENB enb 0 0
VCL cl 0 0
VCLB clb 0 {vdd}
VHD hold 0 0
VHDB holdb 0 {vdd}

* all inputs and all weights through their own 1 kohm source resistance
VX xin mid 0
VW win mid 0
RI0 xin vin0 1k
RI1 xin vin1 1k
RI2 xin vin2 1k
RI3 xin vin3 1k
RI4 xin vin4 1k
RI5 xin vin5 1k
RI6 xin vin6 1k
RI7 xin vin7 1k
RW0 win vw0 1k
RW1 win vw1 1k
RW2 win vw2 1k
RW3 win vw3 1k
RW4 win vw4 1k
RW5 win vw5 1k
RW6 win vw6 1k
RW7 win vw7 1k

* column core
XC vdd 0 vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 en enb cl clb hold holdb sumf sumf sum sn sn sp sp actp actn core
