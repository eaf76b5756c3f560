* biaxon layer multiply-accumulate: both columns wake, then weigh a calibration vector, two mixed vectors and an all-negative one
.include ../analog/layer.spice
.include common.inc
.include logic.inc

* power-down falls a quarter period after a rising edge
VPD pds 0 pwl(0 {vdd_logic} 5.25u {vdd_logic} 5.252u 0)
RPD pds pd 100
CPD pd 0 1p

* shared inputs and each column's own weights, each through 1 kohm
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
VWA0 wsa0 mid pwl(0 0.4 16u 0.4 16.02u 0.4 24u 0.4 24.02u 0.3 32u 0.3 32.02u -0.4)
RWA0 wsa0 vwa0 1k
VWA1 wsa1 mid pwl(0 0.4 16u 0.4 16.02u -0.1 24u -0.1 24.02u -0.4 32u -0.4 32.02u -0.4)
RWA1 wsa1 vwa1 1k
VWA2 wsa2 mid pwl(0 0.4 16u 0.4 16.02u -0.3 24u -0.3 24.02u -0.2 32u -0.2 32.02u -0.4)
RWA2 wsa2 vwa2 1k
VWA3 wsa3 mid pwl(0 0.4 16u 0.4 16.02u 0.2 24u 0.2 24.02u 0.1 32u 0.1 32.02u -0.4)
RWA3 wsa3 vwa3 1k
VWA4 wsa4 mid pwl(0 0.4 16u 0.4 16.02u 0.35 24u 0.35 24.02u 0.4 32u 0.4 32.02u -0.4)
RWA4 wsa4 vwa4 1k
VWA5 wsa5 mid pwl(0 0.4 16u 0.4 16.02u -0.25 24u -0.25 24.02u 0.25 32u 0.25 32.02u -0.4)
RWA5 wsa5 vwa5 1k
VWA6 wsa6 mid pwl(0 0.4 16u 0.4 16.02u 0.15 24u 0.15 24.02u -0.35 32u -0.35 32.02u -0.4)
RWA6 wsa6 vwa6 1k
VWA7 wsa7 mid pwl(0 0.4 16u 0.4 16.02u -0.05 24u -0.05 24.02u -0.15 32u -0.15 32.02u -0.4)
RWA7 wsa7 vwa7 1k
VWB0 wsb0 mid pwl(0 0.4 16u 0.4 16.02u -0.2 24u -0.2 24.02u 0.15 32u 0.15 32.02u -0.4)
RWB0 wsb0 vwb0 1k
VWB1 wsb1 mid pwl(0 0.4 16u 0.4 16.02u 0.4 24u 0.4 24.02u 0.3 32u 0.3 32.02u -0.4)
RWB1 wsb1 vwb1 1k
VWB2 wsb2 mid pwl(0 0.4 16u 0.4 16.02u 0.1 24u 0.1 24.02u -0.4 32u -0.4 32.02u -0.4)
RWB2 wsb2 vwb2 1k
VWB3 wsb3 mid pwl(0 0.4 16u 0.4 16.02u -0.35 24u -0.35 24.02u 0.05 32u 0.05 32.02u -0.4)
RWB3 wsb3 vwb3 1k
VWB4 wsb4 mid pwl(0 0.4 16u 0.4 16.02u 0.25 24u 0.25 24.02u -0.2 32u -0.2 32.02u -0.4)
RWB4 wsb4 vwb4 1k
VWB5 wsb5 mid pwl(0 0.4 16u 0.4 16.02u -0.4 24u -0.4 24.02u 0.35 32u 0.35 32.02u -0.4)
RWB5 wsb5 vwb5 1k
VWB6 wsb6 mid pwl(0 0.4 16u 0.4 16.02u 0.05 24u 0.05 24.02u 0.4 32u 0.4 32.02u -0.4)
RWB6 wsb6 vwb6 1k
VWB7 wsb7 mid pwl(0 0.4 16u 0.4 16.02u 0.3 24u 0.3 24.02u -0.25 32u -0.25 32.02u -0.4)
RWB7 wsb7 vwb7 1k

XLAY vdd 0 vddl vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vwa0 vwa1 vwa2 vwa3 vwa4 vwa5 vwa6 vwa7 vwb0 vwb1 vwb2 vwb3 vwb4 vwb5 vwb6 vwb7 clk pd ready suma actpa actna sumb actpb actnb en enb nb pb clamplb layer

* expected sums of w x, in V2
.param sa_cal=0.32 sa_a=0.0695 sa_b=-0.1235 sa_n=-0.32
.param sb_cal=0.32 sb_a=-0.0725 sb_b=-0.082 sb_n=-0.32

.tran 10n 40u
.meas tran va_cal avg par('v(suma)-v(vref)') from=15u to=16u
.meas tran va_a avg par('v(suma)-v(vref)') from=23u to=24u
.meas tran va_b avg par('v(suma)-v(vref)') from=31u to=32u
.meas tran va_n avg par('v(suma)-v(vref)') from=39u to=40u
.meas tran vb_cal avg par('v(sumb)-v(vref)') from=15u to=16u
.meas tran vb_a avg par('v(sumb)-v(vref)') from=23u to=24u
.meas tran vb_b avg par('v(sumb)-v(vref)') from=31u to=32u
.meas tran vb_n avg par('v(sumb)-v(vref)') from=39u to=40u
.meas tran error_col_a_pct param='100*max(max(abs(va_a-va_cal*sa_a/sa_cal),abs(va_b-va_cal*sa_b/sa_cal)),abs(va_n-va_cal*sa_n/sa_cal))/abs(va_cal)'
.meas tran error_col_b_pct param='100*max(max(abs(vb_a-vb_cal*sb_a/sb_cal),abs(vb_b-vb_cal*sb_b/sb_cal)),abs(vb_n-vb_cal*sb_n/sb_cal))/abs(vb_cal)'
.meas tran error_pct param='max(error_col_a_pct,error_col_b_pct)'
.meas tran t_ready when v(ready)='vdd_logic/2' rise=1
