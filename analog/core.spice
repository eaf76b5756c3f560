* Analog core: synapse array, replicas, bias, summing amplifier, clamp and activation
.include bias.spice
.include wref.spice
.include synarray.spice
.include sumamp.spice
.include clamp.spice
.include act.spice

.subckt core VDD VSS VREF IBIAS VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VW0 VW1 VW2 VW3 VW4 VW5 VW6 VW7 EN ENB CLAMP CLAMPB HOLD HOLDB SUMO SUMF SUM SN SNF SP SPF ACTP ACTN

* bias and replicas
XB VDD VSS IBIAS EN ENB VREF NB PB VBN2 VBC IOA ITAIL VPRE VPREP bias
XR VDD VSS VREF SN SNF SP SPF NB PB EN ENB wref

* synapses and summing node
XA VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VW0 VW1 VW2 VW3 VW4 VW5 VW6 VW7 VREF SN SP SUMN VBN2 VBC NB EN ENB CLAMP CLAMPB VPRE VPREP VDD VSS synarray
XS VDD VSS VREF SUMN SUMO SUMF IOA EN ENB sumamp
XK VDD VSS SUMF SUM SUMN VREF EN ENB CLAMP CLAMPB HOLD HOLDB clamp

* neuron
XT VDD VSS SUM VREF ACTP ACTN ITAIL act

* wire loads
XCP1 SUMN VSS cparasitic c=150f
XCP2 SN VSS cparasitic c=100f
XCP3 SP VSS cparasitic c=100f
XCP4 SUM VSS cparasitic c=100f
XCP5 NB VSS cparasitic c=100f
XCP6 PB VSS cparasitic c=100f
XCP7 VBN2 VSS cparasitic c=100f
XCP8 VBC VSS cparasitic c=100f
XCP9 VPRE VSS cparasitic c=100f
XCP10 VPREP VSS cparasitic c=100f
XCP11 SUMF VSS cparasitic c=50f
.ends core
