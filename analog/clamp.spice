* biaxon summing-node clamp and output hold: hv transmission gates
.subckt clamp VDD VSS SUMF SUM SUMN VREF EN ENB CLAMP CLAMPB HOLD HOLDB

* output SUM to VREF, closed in power-down and until edge 3
* minimum size, because it only holds SUM against leakage, and its gate charge lands on SUM
XN1 SUM CLAMP VREF VSS sg13_hv_nmos w=1u l=0.5u ng=1
XP1 SUM CLAMPB VREF VDD sg13_hv_pmos w=1u l=0.5u ng=1

* loop node SUMF to the output from edge 4
* The op-amp settles behind this gate from edge 3, so neither its start-up nor the release of the
* summing node reaches SUM, and SUM floats at VREF for the one period between. The gate opens a
* period after the VREF gate, so the level shifters' 10 ns overlap can't join SUMF to VREF. Long and
* narrow, about 20 kohm, so SUM's load charges in tens of ns and barely kicks the loop, with
* little gate area to inject charge.
XN3 SUMF HOLDB SUM VSS sg13_hv_nmos w=0.5u l=2u ng=1
XP3 SUMF HOLD SUM VDD sg13_hv_pmos w=1u l=2u ng=1

* SUMN to SUMF across Rf, closed while CLAMP is high
* 1.0 kohm worst case (ss_cold, 1.35 to 1.8 V) with 24 uA through it, 14 fF on SUMN when open
XN2 SUMN CLAMP SUMF VSS sg13_hv_nmos w=10u l=0.5u ng=1
* twice the NMOS width to balance the lower hole mobility
XP2 SUMN CLAMPB SUMF VDD sg13_hv_pmos w=20u l=0.5u ng=1

* loop node to VREF in power-down, while the op-amp output floats
XN4 SUMF ENB VREF VSS sg13_hv_nmos w=1u l=1u ng=1
XP4 SUMF EN VREF VDD sg13_hv_pmos w=1u l=1u ng=1
* 200 fF hold capacitor on SUM, so the gate charge of the four switches moves it by a few mV only
XCH SUM VSS cap_cmim w=11.5u l=11.5u
.ends clamp
