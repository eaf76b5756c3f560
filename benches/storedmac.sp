* biaxon stored multiply-accumulate: codes written in power-down, a wake-up and one refresh pass, then four input vectors
.include ../analog/stored.spice
.include common.inc
.include logic.inc
.include cells.inc
.include storedmac_writes.inc
* reset for a period, codes written in power-down, PD falling a quarter period after edge 17

* shared inputs through 1 kohm, four vectors of two periods each from READY on
VX0 xs0 mid pwl(0 0.1 38u 0.1 38.02u 0.1 40u 0.1 40.02u -0.1 42u -0.1 42.02u -0.1)
RI0 xs0 vin0 1k
VX1 xs1 mid pwl(0 0.1 38u 0.1 38.02u 0.08 40u 0.08 40.02u 0.05 42u 0.05 42.02u -0.1)
RI1 xs1 vin1 1k
VX2 xs2 mid pwl(0 0.1 38u 0.1 38.02u -0.06 40u -0.06 40.02u 0.1 42u 0.1 42.02u -0.1)
RI2 xs2 vin2 1k
VX3 xs3 mid pwl(0 0.1 38u 0.1 38.02u 0.1 40u 0.1 40.02u -0.07 42u -0.07 42.02u -0.1)
RI3 xs3 vin3 1k
VX4 xs4 mid pwl(0 0.1 38u 0.1 38.02u -0.04 40u -0.04 40.02u 0.03 42u 0.03 42.02u -0.1)
RI4 xs4 vin4 1k
VX5 xs5 mid pwl(0 0.1 38u 0.1 38.02u 0.02 40u 0.02 40.02u -0.09 42u -0.09 42.02u -0.1)
RI5 xs5 vin5 1k
VX6 xs6 mid pwl(0 0.1 38u 0.1 38.02u 0.09 40u 0.09 40.02u 0.06 42u 0.06 42.02u -0.1)
RI6 xs6 vin6 1k
VX7 xs7 mid pwl(0 0.1 38u 0.1 38.02u -0.1 40u -0.1 40.02u 0.1 42u 0.1 42.02u -0.1)
RI7 xs7 vin7 1k

CRD0 rdata0 0 20f
CRD1 rdata1 0 20f
CRD2 rdata2 0 20f
CRD3 rdata3 0 20f
CRD4 rdata4 0 20f
CRD5 rdata5 0 20f
CRD6 rdata6 0 20f

XST vdd 0 vddl vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 clk pd rst we waddr3 waddr2 waddr1 waddr0 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 ready suma actpa actna sumb actpb actnb stored

* Column A holds the top code on every synapse and gives full scale. Column B's mixed codes are
* judged against column A's full scale too, so any gain difference between the columns counts as error.
.tran 10n 44u
.meas tran va0 avg par('v(suma)-v(vref)') from=37u to=38u
.meas tran va1 avg par('v(suma)-v(vref)') from=39u to=40u
.meas tran va2 avg par('v(suma)-v(vref)') from=41u to=42u
.meas tran va3 avg par('v(suma)-v(vref)') from=43u to=44u
.meas tran vb0 avg par('v(sumb)-v(vref)') from=37u to=38u
.meas tran vb1 avg par('v(sumb)-v(vref)') from=39u to=40u
.meas tran vb2 avg par('v(sumb)-v(vref)') from=41u to=42u
.meas tran vb3 avg par('v(sumb)-v(vref)') from=43u to=44u
.meas tran error_a1_pct param='100*abs(va1-va0*sa1/sa0)/abs(va0)'
.meas tran error_a2_pct param='100*abs(va2-va0*sa2/sa0)/abs(va0)'
.meas tran error_a3_pct param='100*abs(va3-va0*sa3/sa0)/abs(va0)'
.meas tran error_b0_pct param='100*abs(vb0-va0*sb0/sa0)/abs(va0)'
.meas tran error_b1_pct param='100*abs(vb1-va0*sb1/sa0)/abs(va0)'
.meas tran error_b2_pct param='100*abs(vb2-va0*sb2/sa0)/abs(va0)'
.meas tran error_b3_pct param='100*abs(vb3-va0*sb3/sa0)/abs(va0)'
.meas tran error_pct param='max(max(max(error_a1_pct,error_a2_pct),max(error_a3_pct,error_b0_pct)),max(max(error_b1_pct,error_b2_pct),error_b3_pct))'
.meas tran t_ready when v(ready)='vdd_logic/2' rise=1
