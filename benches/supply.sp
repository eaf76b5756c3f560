* biaxon supply current: power-down, then full-scale active with each weight sign
.include ../analog/column.spice
.include common.inc

* logic rail, clock and power-down through 100 ohm with 2 ns edges, 1 pF of pad on each input
VDDL vddl 0 {vdd_logic}
* the clock starts at 8 us, so the first window holds leakage alone
VCLK clks 0 pulse(0 {vdd_logic} 8u 2n 2n 498n 1u)
RCLK clks clk 100
CCLK clk 0 1p
VPD pds 0 pwl(0 {vdd_logic} 10.25u {vdd_logic} 10.252u 0)
RPD pds pd 100
CPD pd 0 1p
CRDY ready 0 20f

* full-scale inputs, weights +400 mV until 22 us, then -400 mV
VX xs mid 0.1
VW ws mid pwl(0 0.4 22u 0.4 22.02u -0.4)
RI0 xs vin0 1k
RI1 xs vin1 1k
RI2 xs vin2 1k
RI3 xs vin3 1k
RI4 xs vin4 1k
RI5 xs vin5 1k
RI6 xs vin6 1k
RI7 xs vin7 1k
RW0 ws vw0 1k
RW1 ws vw1 1k
RW2 ws vw2 1k
RW3 ws vw3 1k
RW4 ws vw4 1k
RW5 ws vw5 1k
RW6 ws vw6 1k
RW7 ws vw7 1k

XCOL vdd 0 vddl vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 clk pd ready sum actp actn column

* currents are averaged over whole clock periods
* The averages are taken of i(VDD) itself and scaled afterwards. A par() expression in .meas becomes a
* B source inside the circuit, and one carrying 1e9 times a supply current stalled the extracted
* column's transient at tt (doc/notes/supply-bench-stall.rst).
.tran 10n 32u
.meas tran ivdd_pd avg i(VDD) from=3u to=8u
.meas tran ivddl_pd avg i(VDDL) from=3u to=8u
.meas tran ivddl_clocked avg i(VDDL) from=8u to=10u
.meas tran ivdd_pos avg i(VDD) from=19u to=22u
.meas tran ivdd_neg avg i(VDD) from=29u to=32u
.meas tran ipd_na param='-1e9*ivdd_pd'
.meas tran ipd_logic_na param='-1e9*ivddl_pd'
.meas tran ipd_logic_clocked_na param='-1e9*ivddl_clocked'
.meas tran iactive_pos_ua param='-1e6*ivdd_pos'
.meas tran iactive_neg_ua param='-1e6*ivdd_neg'
.meas tran iactive_ua param='max(iactive_pos_ua,iactive_neg_ua)'
