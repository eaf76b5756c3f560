* biaxon multiply-accumulate: whole column wakes, then weighs a calibration vector, two mixed vectors and an all-negative one
.include ../analog/column.spice
.include common.inc

* logic rail, clock and power-down through 100 ohm with 2 ns edges, 1 pF of pad on each input
VDDL vddl 0 {vdd_logic}
VCLK clks 0 pulse(0 {vdd_logic} 0 2n 2n 498n 1u)
RCLK clks clk 100
CCLK clk 0 1p
VPD pds 0 pwl(0 {vdd_logic} 5.25u {vdd_logic} 5.252u 0)
RPD pds pd 100
CPD pd 0 1p
CRDY ready 0 20f

* inputs and weights, each through 1 kohm
VX0 xs0 mid pwl(0 0.1 16u 0.1 16.02u 0.1 24u 0.1 24.02u -0.1 32u -0.1 32.02u 0.1)
RI0 xs0 vin0 1k
VX1 xs1 mid pwl(0 0.1 16u 0.1 16.02u 0.08 24u 0.08 24.02u 0.05 32u 0.05 32.02u 0.1)
RI1 xs1 vin1 1k
VX2 xs2 mid pwl(0 0.1 16u 0.1 16.02u -0.06 24u -0.06 24.02u 0.1 32u 0.1 32.02u 0.1)
RI2 xs2 vin2 1k
VX3 xs3 mid pwl(0 0.1 16u 0.1 16.02u 0.1 24u 0.1 24.02u -0.07 32u -0.07 32.02u 0.1)
RI3 xs3 vin3 1k
VX4 xs4 mid pwl(0 0.1 16u 0.1 16.02u -0.04 24u -0.04 24.02u 0.03 32u 0.03 32.02u 0.1)
RI4 xs4 vin4 1k
VX5 xs5 mid pwl(0 0.1 16u 0.1 16.02u 0.02 24u 0.02 24.02u -0.09 32u -0.09 32.02u 0.1)
RI5 xs5 vin5 1k
VX6 xs6 mid pwl(0 0.1 16u 0.1 16.02u 0.09 24u 0.09 24.02u 0.06 32u 0.06 32.02u 0.1)
RI6 xs6 vin6 1k
VX7 xs7 mid pwl(0 0.1 16u 0.1 16.02u -0.1 24u -0.1 24.02u 0.1 32u 0.1 32.02u 0.1)
RI7 xs7 vin7 1k
VW0 ws0 mid pwl(0 0.4 16u 0.4 16.02u 0.4 24u 0.4 24.02u 0.3 32u 0.3 32.02u -0.4)
RW0 ws0 vw0 1k
VW1 ws1 mid pwl(0 0.4 16u 0.4 16.02u -0.1 24u -0.1 24.02u -0.4 32u -0.4 32.02u -0.4)
RW1 ws1 vw1 1k
VW2 ws2 mid pwl(0 0.4 16u 0.4 16.02u -0.3 24u -0.3 24.02u -0.2 32u -0.2 32.02u -0.4)
RW2 ws2 vw2 1k
VW3 ws3 mid pwl(0 0.4 16u 0.4 16.02u 0.2 24u 0.2 24.02u 0.1 32u 0.1 32.02u -0.4)
RW3 ws3 vw3 1k
VW4 ws4 mid pwl(0 0.4 16u 0.4 16.02u 0.35 24u 0.35 24.02u 0.4 32u 0.4 32.02u -0.4)
RW4 ws4 vw4 1k
VW5 ws5 mid pwl(0 0.4 16u 0.4 16.02u -0.25 24u -0.25 24.02u 0.25 32u 0.25 32.02u -0.4)
RW5 ws5 vw5 1k
VW6 ws6 mid pwl(0 0.4 16u 0.4 16.02u 0.15 24u 0.15 24.02u -0.35 32u -0.35 32.02u -0.4)
RW6 ws6 vw6 1k
VW7 ws7 mid pwl(0 0.4 16u 0.4 16.02u -0.05 24u -0.05 24.02u -0.15 32u -0.15 32.02u -0.4)
RW7 ws7 vw7 1k

XCOL vdd 0 vddl vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 clk pd ready sum actp actn column

* expected sums of w x, in V2
.param sum_cal=0.32 sum_a=0.0695 sum_b=-0.1235 sum_n=-0.32

.tran 10n 40u
.meas tran v_cal avg par('v(sum)-v(vref)') from=15u to=16u
.meas tran v_a avg par('v(sum)-v(vref)') from=23u to=24u
.meas tran v_b avg par('v(sum)-v(vref)') from=31u to=32u
.meas tran v_n avg par('v(sum)-v(vref)') from=39u to=40u
.meas tran error_a_pct param='100*abs(v_a-v_cal*sum_a/sum_cal)/abs(v_cal)'
.meas tran error_b_pct param='100*abs(v_b-v_cal*sum_b/sum_cal)/abs(v_cal)'
.meas tran error_n_pct param='100*abs(v_n-v_cal*sum_n/sum_cal)/abs(v_cal)'
.meas tran error_pct param='max(max(error_a_pct,error_b_pct),error_n_pct)'
.meas tran t_ready when v(ready)='vdd_logic/2' rise=1
