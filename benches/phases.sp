* biaxon wake-up at one of seven phases of PD against the clock (parameter episode), full-scale weights
.include ../analog/column.spice
.include common.inc

* logic rail, clock and power-down through 100 ohm with 2 ns edges, 1 pF of pad on each input
VDDL vddl 0 {vdd_logic}
VCLK clks 0 pulse(0 {vdd_logic} 0 2n 2n 498n 1u)
RCLK clks clk 100
CCLK clk 0 1p

* one wake-up a run, from the parked state
* PD falls near the rising edge at 5 us: 15 ns before it (earliest READY, at both weight signs),
* 15 ns after it (latest), a quarter, half and three quarters of the period after it, and 100 ns
* before it. It stays low for 16 us. The weights are full scale, of the sign each episode gives.
* signoff sets episode after this default, so it is read on the element lines only
.param episode=1
.func offset(e) {e == 3 ? 15n : e == 4 ? 250n : e == 5 ? 500n : e == 6 ? 750n : e == 7 ? -100n : -15n}
.func weightsign(e) {e == 1 || e == 4 || e == 6 ? 1 : -1}
VPD pds 0 pwl(0 {vdd_logic}
+ {5u + offset(episode)} {vdd_logic}
+ {5.002u + offset(episode)} 0
+ {21u + offset(episode)} 0
+ {21.002u + offset(episode)} {vdd_logic})
RPD pds pd 100
CPD pd 0 1p
CRDY ready 0 20f

VX xs mid 0.1
VW ws mid {0.4 * weightsign(episode)}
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
tran 10n 22.25u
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
