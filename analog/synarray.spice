* Eight OTANNO synapses on shared drain buses
.include wconv.spice
.include mult.spice
.include summer.spice

.subckt synarray VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VW0 VW1 VW2 VW3 VW4 VW5 VW6 VW7 VREF SN SP SUMN VBN2 VBC NB EN ENB CLAMP CLAMPB VPRE VPREP VDD VSS

* synapse 0
XC0 VW0 SN SP TA0 TB0 CLAMP CLAMPB VPRE VPREP VDD VSS wconv
XP0 VIN0 VREF DP DN TA0 TB0 VSS mult

* synapse 1
XC1 VW1 SN SP TA1 TB1 CLAMP CLAMPB VPRE VPREP VDD VSS wconv
XP1 VIN1 VREF DP DN TA1 TB1 VSS mult

* synapse 2
XC2 VW2 SN SP TA2 TB2 CLAMP CLAMPB VPRE VPREP VDD VSS wconv
XP2 VIN2 VREF DP DN TA2 TB2 VSS mult

* synapse 3
XC3 VW3 SN SP TA3 TB3 CLAMP CLAMPB VPRE VPREP VDD VSS wconv
XP3 VIN3 VREF DP DN TA3 TB3 VSS mult

* synapse 4
XC4 VW4 SN SP TA4 TB4 CLAMP CLAMPB VPRE VPREP VDD VSS wconv
XP4 VIN4 VREF DP DN TA4 TB4 VSS mult

* synapse 5
XC5 VW5 SN SP TA5 TB5 CLAMP CLAMPB VPRE VPREP VDD VSS wconv
XP5 VIN5 VREF DP DN TA5 TB5 VSS mult

* synapse 6
XC6 VW6 SN SP TA6 TB6 CLAMP CLAMPB VPRE VPREP VDD VSS wconv
XP6 VIN6 VREF DP DN TA6 TB6 VSS mult

* synapse 7
XC7 VW7 SN SP TA7 TB7 CLAMP CLAMPB VPRE VPREP VDD VSS wconv
XP7 VIN7 VREF DP DN TA7 TB7 VSS mult

* summing node
XS DP DN SUMN LP X1 X2 VBN2 VBC NB EN ENB VDD VSS summer

.ends synarray
