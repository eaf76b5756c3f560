* biaxon layer crosstalk: column A's weights step across their range while column B holds full scale
.include ../analog/layer.spice
.include common.inc
.include logic.inc

* power-down falls a quarter period after a rising edge
VPD pds 0 pwl(0 {vdd_logic} 5.25u {vdd_logic} 5.252u 0)
RPD pds pd 100
CPD pd 0 1p

* every input at +100 mV, column B's weights at +400 mV, column A's from -400 to +400 mV and back
VX xs mid 0.1
VWA wsa mid pwl(0 -0.4 14u -0.4 14.02u 0.4 20u 0.4 20.02u -0.4)
VWB wsb mid 0.4
RI0 xs vin0 1k
RI1 xs vin1 1k
RI2 xs vin2 1k
RI3 xs vin3 1k
RI4 xs vin4 1k
RI5 xs vin5 1k
RI6 xs vin6 1k
RI7 xs vin7 1k
RWA0 wsa vwa0 1k
RWA1 wsa vwa1 1k
RWA2 wsa vwa2 1k
RWA3 wsa vwa3 1k
RWA4 wsa vwa4 1k
RWA5 wsa vwa5 1k
RWA6 wsa vwa6 1k
RWA7 wsa vwa7 1k
RWB0 wsb vwb0 1k
RWB1 wsb vwb1 1k
RWB2 wsb vwb2 1k
RWB3 wsb vwb3 1k
RWB4 wsb vwb4 1k
RWB5 wsb vwb5 1k
RWB6 wsb vwb6 1k
RWB7 wsb vwb7 1k

XLAY vdd 0 vddl vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vwa0 vwa1 vwa2 vwa3 vwa4 vwa5 vwa6 vwa7 vwb0 vwb1 vwb2 vwb3 vwb4 vwb5 vwb6 vwb7 clk pd ready suma actpa actna sumb actpb actnb en enb nb pb clamplb layer

.tran 10n 26u
* column B before each step, during it, and settled after it; full scale is B's own output
.meas tran fs avg par('v(sumb)-v(vref)') from=13u to=14u
.meas tran up_before avg par('v(sumb)-v(vref)') from=13u to=14u
.meas tran up_max max par('v(sumb)-v(vref)') from=14u to=18u
.meas tran up_min min par('v(sumb)-v(vref)') from=14u to=18u
.meas tran up_after avg par('v(sumb)-v(vref)') from=19u to=20u
.meas tran down_before avg par('v(sumb)-v(vref)') from=19u to=20u
.meas tran down_max max par('v(sumb)-v(vref)') from=20u to=24u
.meas tran down_min min par('v(sumb)-v(vref)') from=20u to=24u
.meas tran down_after avg par('v(sumb)-v(vref)') from=25u to=26u
.meas tran step_up_pct param='100*max(abs(up_max-up_before),abs(up_min-up_before))/abs(fs)'
.meas tran step_down_pct param='100*max(abs(down_max-down_before),abs(down_min-down_before))/abs(fs)'
.meas tran crosstalk_step_pct param='max(step_up_pct,step_down_pct)'
.meas tran crosstalk_settled_pct param='100*max(abs(up_after-up_before),abs(down_after-down_before))/abs(fs)'
