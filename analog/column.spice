* Whole column: analog core, level shifters and wake-up sequencer
.include core.spice
.include lshift.spice
.include ../build/seq/seq.spice

.subckt column VDD VSS VDDL VREF IBIAS VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VW0 VW1 VW2 VW3 VW4 VW5 VW6 VW7 CLK PD READY SUM ACTP ACTN

* sequencer on the logic rail
XQ PD CLK ENL ENLB CLAMPL CLAMPLB HOLDL HOLDLB READY VDDL VSS seq

* controls to the 3.3 V rail
XL1 ENL ENLB EN ENB VDD VSS lshift
XL2 CLAMPL CLAMPLB CLAMP CLAMPB VDD VSS lshift
XL3 HOLDL HOLDLB HOLD HOLDB VDD VSS lshift

* analog core, loop closed
XC VDD VSS VREF IBIAS VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VW0 VW1 VW2 VW3 VW4 VW5 VW6 VW7 EN ENB CLAMP CLAMPB HOLD HOLDB SUMF SUMF SUM SN SN SP SP ACTP ACTN core
.ends column
