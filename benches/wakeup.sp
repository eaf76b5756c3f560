* biaxon wake-up: READY delay and settling of SUM and the activation, five wake-ups after sleep
.include ../analog/column.spice
.include common.inc

* logic rail, clock and power-down through 100 ohm with 2 ns edges, 1 pF of pad on each input
VDDL vddl 0 {vdd_logic}
VCLK clks 0 pulse(0 {vdd_logic} 0 2n 2n 498n 1u)
RCLK clks clk 100
CCLK clk 0 1p
* PD falls a quarter period after an edge, except in the second wake-up, 20 ns before one
VPD pds 0 pwl(0 {vdd_logic} 5.25u {vdd_logic} 5.252u 0 21.25u 0 21.252u {vdd_logic} 31.98u {vdd_logic} 31.982u 0 47.980u 0 47.982u {vdd_logic} 58.25u {vdd_logic} 58.252u 0 74.25u 0 74.252u {vdd_logic} 84.25u {vdd_logic} 84.252u 0 100.25u 0 100.252u {vdd_logic} 110.25u {vdd_logic} 110.252u 0 126.25u 0 126.252u {vdd_logic})
RPD pds pd 100
CPD pd 0 1p
CRDY ready 0 20f

* weights +FS, -FS, zero, +50 mV and -50 mV with every input at +100 mV
VX xs mid pwl(0 0.1 26.98u 0.1 27.00u 0.1 53.25u 0.1 53.27u 0.1 79.25u 0.1 79.27u 0.1 105.25u 0.1 105.27u 0.1)
VW ws mid pwl(0 0.4 26.98u 0.4 27.00u -0.4 53.25u -0.4 53.27u 0.0 79.25u 0.0 79.27u 0.05 105.25u 0.05 105.27u -0.05)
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
save v(pd) v(clk) v(ready) v(sum) v(vref) v(mid) v(actp) v(actn)
tran 10n 126.5u
set wr_singlescale
set wr_vecnames
let pd = v(pd)
let clk = v(clk)
let ready = v(ready)
let sum = v(sum)
let vref = v(vref)
let act = v(actp) - v(actn)
wrdata wake.txt pd clk ready sum vref act
* the reference must not be pulled by the clamp or the array from PD falling until READY
let shift = abs(v(vref) - v(mid))
meas tran shift1 max shift from=5.25u to=10.25u
let shift_mv = 1000 * shift1
echo "vref_shift_mv = $&shift_mv"
meas tran shift2 max shift from=31.98u to=36.98u
let shift_mv = 1000 * shift2
echo "vref_shift_mv = $&shift_mv"
meas tran shift3 max shift from=58.25u to=63.25u
let shift_mv = 1000 * shift3
echo "vref_shift_mv = $&shift_mv"
meas tran shift4 max shift from=84.25u to=89.25u
let shift_mv = 1000 * shift4
echo "vref_shift_mv = $&shift_mv"
meas tran shift5 max shift from=110.25u to=115.25u
let shift_mv = 1000 * shift5
echo "vref_shift_mv = $&shift_mv"
.endc
