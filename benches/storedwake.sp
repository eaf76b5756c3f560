* biaxon stored wake-up: from power-up with full-scale codes written in power-down, then from a short sleep
.include ../analog/stored.spice
.include common.inc
.include logic.inc
.include cells.inc
.include storedwake_writes.inc
* Column A's codes are +63 and column B's -63, written in power-down. PD falls a quarter period
* after edge 17 and rises for a 4 us sleep from 39.25 to 43.25 us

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

.control
save v(pd) v(clk) v(ready) v(suma) v(sumb) v(vref) v(actpa) v(actna) v(actpb) v(actnb)
tran 10n 50.25u
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let clk = v(clk)
let ready = v(ready)
let vref = v(vref)
let sum = v(suma)
let act = v(actpa) - v(actna)
wrdata wake_a.txt pd clk ready sum vref act
let sum = v(sumb)
let act = v(actpb) - v(actnb)
wrdata wake_b.txt pd clk ready sum vref act
.endc
