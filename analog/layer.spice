* Layer of two columns on shared inputs and bias, weights from outside
.include bias.spice
.include biasb.spice
.include wref.spice
.include synarray.spice
.include sumamp.spice
.include clamp.spice
.include act.spice
.include lshift.spice
.include ../build/seq/seq.spice

* EN, ENB, NB, PB and the sequencer's CLAMPLB and READY are brought out for the weight storage
.subckt layer VDD VSS VDDL VREF IBIAS VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VWA0 VWA1 VWA2 VWA3 VWA4 VWA5 VWA6 VWA7 VWB0 VWB1 VWB2 VWB3 VWB4 VWB5 VWB6 VWB7 CLK PD READY SUMA ACTPA ACTNA SUMB ACTPB ACTNB EN ENB NB PB CLAMPLB

* one sequencer for both columns, each column with its own level shifters
XQ PD CLK ENL ENLB CLAMPL CLAMPLB HOLDL HOLDLB READY VDDL VSS seq
XL0 ENL ENLB EN ENB VDD VSS lshift

* shared bias, column B's own currents and precharge levels
XB VDD VSS IBIAS EN ENB VREF NB PB VBN2 VBC IOA_A ITAIL_A VPRE_A VPREP_A bias
XBB VDD VSS NB PB EN ENB IOA_B ITAIL_B VPRE_B VPREP_B biasb

* shared rails, twice the column's wire load, as they run past both columns
XCPN NB VSS cparasitic c=200f
XCPP PB VSS cparasitic c=200f
XCPB VBN2 VSS cparasitic c=200f
XCPC VBC VSS cparasitic c=200f

* column A
XRA VDD VSS VREF SN_A SN_A SP_A SP_A NB PB EN_A ENB_A wref
XAA VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VWA0 VWA1 VWA2 VWA3 VWA4 VWA5 VWA6 VWA7 VREF SN_A SP_A SUMN_A VBN2 VBC NB EN_A ENB_A CL_A CLB_A VPRE_A VPREP_A VDD VSS synarray
XSA VDD VSS VREF SUMN_A SUMF_A SUMF_A IOA_A EN_A ENB_A sumamp
XKA VDD VSS SUMF_A SUMA SUMN_A VREF EN_A ENB_A CL_A CLB_A HOLD_A HOLDB_A clamp
XTA VDD VSS SUMA VREF ACTPA ACTNA ITAIL_A act
XL1A ENL ENLB EN_A ENB_A VDD VSS lshift
XL2A CLAMPL CLAMPLB CL_A CLB_A VDD VSS lshift
XL3A HOLDL HOLDLB HOLD_A HOLDB_A VDD VSS lshift

* column A wire loads, as in core
XCP1A SUMN_A VSS cparasitic c=150f
XCP2A SN_A VSS cparasitic c=100f
XCP3A SP_A VSS cparasitic c=100f
XCP4A SUMA VSS cparasitic c=100f
XCP5A VPRE_A VSS cparasitic c=100f
XCP6A VPREP_A VSS cparasitic c=100f
XCP7A SUMF_A VSS cparasitic c=50f

* column B
XRB VDD VSS VREF SN_B SN_B SP_B SP_B NB PB EN_B ENB_B wref
XAB VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VWB0 VWB1 VWB2 VWB3 VWB4 VWB5 VWB6 VWB7 VREF SN_B SP_B SUMN_B VBN2 VBC NB EN_B ENB_B CL_B CLB_B VPRE_B VPREP_B VDD VSS synarray
XSB VDD VSS VREF SUMN_B SUMF_B SUMF_B IOA_B EN_B ENB_B sumamp
XKB VDD VSS SUMF_B SUMB SUMN_B VREF EN_B ENB_B CL_B CLB_B HOLD_B HOLDB_B clamp
XTB VDD VSS SUMB VREF ACTPB ACTNB ITAIL_B act
XL1B ENL ENLB EN_B ENB_B VDD VSS lshift
XL2B CLAMPL CLAMPLB CL_B CLB_B VDD VSS lshift
XL3B HOLDL HOLDLB HOLD_B HOLDB_B VDD VSS lshift

* column B wire loads, as in core
XCP1B SUMN_B VSS cparasitic c=150f
XCP2B SN_B VSS cparasitic c=100f
XCP3B SP_B VSS cparasitic c=100f
XCP4B SUMB VSS cparasitic c=100f
XCP5B VPRE_B VSS cparasitic c=100f
XCP6B VPREP_B VSS cparasitic c=100f
XCP7B SUMF_B VSS cparasitic c=50f
.ends layer
