* biaxon wake-up at seven phases of PD against the clock, full-scale weights of both signs
.include ../analog/column.spice
.include common.inc

* logic rail, clock and power-down through 100 ohm with 2 ns edges, 1 pF of pad on each input
VDDL vddl 0 {vdd_logic}
VCLK clks 0 pulse(0 {vdd_logic} 0 2n 2n 498n 1u)
RCLK clks clk 100
CCLK clk 0 1p
* PD falls 15 ns before a rising edge (earliest READY), 15 ns after one (latest), at a quarter, half
* and three quarters of the period and 100 ns before an edge, low for 16 us and high for 4 us between
VPD pds 0 pwl(0 {vdd_logic} 4.985u {vdd_logic} 4.987u 0 20.985u 0 20.987u {vdd_logic} 25.985u {vdd_logic} 25.987u 0 41.985u 0 41.987u {vdd_logic} 47.015u {vdd_logic} 47.017u 0 63.015u 0 63.017u {vdd_logic} 68.25u {vdd_logic} 68.252u 0 84.25u 0 84.252u {vdd_logic} 89.5u {vdd_logic} 89.502u 0 105.5u 0 105.502u {vdd_logic} 110.75u {vdd_logic} 110.752u 0 126.75u 0 126.752u {vdd_logic} 131.9u {vdd_logic} 131.902u 0 147.9u 0 147.902u {vdd_logic})
RPD pds pd 100
CPD pd 0 1p
CRDY ready 0 20f

* weights +FS, -FS, -FS, +FS, -FS, +FS, -FS with every input at +100 mV, changed during sleep
VX xs mid 0.1
VW ws mid pwl(0 0.4 23.985u 0.4 24.005u -0.4 66.25u -0.4 66.27u 0.4 87.5u 0.4 87.52u -0.4 108.75u -0.4 108.77u 0.4 129.9u 0.4 129.92u -0.4)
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
tran 10n 148.4u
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
