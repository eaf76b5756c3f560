* biaxon stored weights: a pattern of codes written through the port, read back, and every cell against its tap
.include ../analog/stored.spice
.include common.inc
.include logic.inc
.include cells.inc
.include pattern_writes.inc
* reset for a period; PD falls a quarter period after the first edge, so the refresh runs from
* edge 4 while the codes are written, and reads follow the writes

* inputs at VREF through 1 kohm
RI0 mid vin0 1k
RI1 mid vin1 1k
RI2 mid vin2 1k
RI3 mid vin3 1k
RI4 mid vin4 1k
RI5 mid vin5 1k
RI6 mid vin6 1k
RI7 mid vin7 1k

* read-back pins loaded as by a logic input
CRD0 rdata0 0 20f
CRD1 rdata1 0 20f
CRD2 rdata2 0 20f
CRD3 rdata3 0 20f
CRD4 rdata4 0 20f
CRD5 rdata5 0 20f
CRD6 rdata6 0 20f

XST vdd 0 vddl vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 clk pd rst we waddr3 waddr2 waddr1 waddr0 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 ready suma actpa actna sumb actpb actnb stored

.control
save v(clk) v(vref) v(xst.tap) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(xst.ws0) v(xst.ws1) v(xst.ws2) v(xst.ws3) v(xst.ws4) v(xst.ws5) v(xst.ws6) v(xst.ws7) v(xst.ws8) v(xst.ws9) v(xst.ws10) v(xst.ws11) v(xst.ws12) v(xst.ws13) v(xst.ws14) v(xst.ws15) v(xst.vw0) v(xst.vw1) v(xst.vw2) v(xst.vw3) v(xst.vw4) v(xst.vw5) v(xst.vw6) v(xst.vw7) v(xst.vw8) v(xst.vw9) v(xst.vw10) v(xst.vw11) v(xst.vw12) v(xst.vw13) v(xst.vw14) v(xst.vw15)
tran 10n 35.2u
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let vref = v(vref)
let tap = v(xst.tap)
let rdata0 = v(rdata0)
let rdata1 = v(rdata1)
let rdata2 = v(rdata2)
let rdata3 = v(rdata3)
let rdata4 = v(rdata4)
let rdata5 = v(rdata5)
let rdata6 = v(rdata6)
let ws0 = v(xst.ws0)
let ws1 = v(xst.ws1)
let ws2 = v(xst.ws2)
let ws3 = v(xst.ws3)
let ws4 = v(xst.ws4)
let ws5 = v(xst.ws5)
let ws6 = v(xst.ws6)
let ws7 = v(xst.ws7)
let ws8 = v(xst.ws8)
let ws9 = v(xst.ws9)
let ws10 = v(xst.ws10)
let ws11 = v(xst.ws11)
let ws12 = v(xst.ws12)
let ws13 = v(xst.ws13)
let ws14 = v(xst.ws14)
let ws15 = v(xst.ws15)
let vw0 = v(xst.vw0)
let vw1 = v(xst.vw1)
let vw2 = v(xst.vw2)
let vw3 = v(xst.vw3)
let vw4 = v(xst.vw4)
let vw5 = v(xst.vw5)
let vw6 = v(xst.vw6)
let vw7 = v(xst.vw7)
let vw8 = v(xst.vw8)
let vw9 = v(xst.vw9)
let vw10 = v(xst.vw10)
let vw11 = v(xst.vw11)
let vw12 = v(xst.vw12)
let vw13 = v(xst.vw13)
let vw14 = v(xst.vw14)
let vw15 = v(xst.vw15)
wrdata pattern.txt clk vref tap rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 vw8 vw9 vw10 vw11 vw12 vw13 vw14 vw15
.endc
