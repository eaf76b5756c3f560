* biaxon short wake-up: READY delay and settling at READY, one wake-up from each full-scale weight sign
.include ../analog/column.spice
.include common.inc

* logic rail, clock and power-down through 100 ohm with 2 ns edges, 1 pF of pad on each input
VDDL vddl 0 {vdd_logic}
VCLK clks 0 pulse(0 {vdd_logic} 0 2n 2n 498n 1u)
RCLK clks clk 100
CCLK clk 0 1p
* PD falls a quarter period after a rising edge in both wake-ups
VPD pds 0 pwl(0 {vdd_logic} 5.25u {vdd_logic} 5.252u 0 21.25u 0 21.252u {vdd_logic} 26.25u {vdd_logic} 26.252u 0)
RPD pds pd 100
CPD pd 0 1p
CRDY ready 0 20f

* weights +FS then -FS, every input at +100 mV, the weight step made in power-down
VX xs mid 0.1
VW ws mid pwl(0 0.4 23.0u 0.4 23.02u -0.4)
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

.control
save v(pd) v(clk) v(ready) v(sum) v(vref) v(actp) v(actn)
tran 10n 42.25u
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let clk = v(clk)
let ready = v(ready)
let sum = v(sum)
let vref = v(vref)
let act = v(actp) - v(actn)
wrdata wake.txt pd clk ready sum vref act
.endc
