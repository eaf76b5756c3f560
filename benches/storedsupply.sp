* biaxon stored supply current: the layer and its storage in power-down, the clock running
.include ../analog/stored.spice
.include common.inc
.include logic.inc
.include cells.inc
.include storedsupply_writes.inc
* reset for a period, the write port idle and PD high throughout

* every input at +100 mV through 1 kohm
VX xs mid 0.1
RI0 xs vin0 1k
RI1 xs vin1 1k
RI2 xs vin2 1k
RI3 xs vin3 1k
RI4 xs vin4 1k
RI5 xs vin5 1k
RI6 xs vin6 1k
RI7 xs vin7 1k

CRD0 rdata0 0 20f
CRD1 rdata1 0 20f
CRD2 rdata2 0 20f
CRD3 rdata3 0 20f
CRD4 rdata4 0 20f
CRD5 rdata5 0 20f
CRD6 rdata6 0 20f

XST vdd 0 vddl vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 clk pd rst we waddr3 waddr2 waddr1 waddr0 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 ready suma actpa actna sumb actpb actnb stored

* averages over whole clock periods, scaled after the run (doc/notes/supply-bench-stall.rst)
.tran 10n 10u
.meas tran ivdd_pd avg i(VDD) from=3u to=10u
.meas tran ivddl_pd avg i(VDDL) from=3u to=10u
.meas tran ipd_na param='-1e9*ivdd_pd'
.meas tran ipd_logic_na param='-1e9*ivddl_pd'
