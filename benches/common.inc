* System around the column: supplies, reference divider, bias mirror
.param vdd=3.3 vdd_logic=1.2

* analog supply, measured
VDD vdd 0 {vdd}

* system supply for the divider and the bias reference, not measured
VSYS vsys 0 {vdd}
RREF1 vsys vref 2k
RREF2 vref 0 2k
* decoupling capacitor with the series resistance of the part and its trace
CREF vrefc 0 2n
RESR vref vrefc 1

* IBIAS from a PMOS mirror whose output device sits on VDD
IREF pbg 0 10u
XPB1 pbg pbg vsys vsys sg13_hv_pmos w=8u l=4u ng=1
XPB2 ibias pbg vdd vdd sg13_hv_pmos w=8u l=4u ng=1
CPBG pbg 0 200f
CIB ibias 0 200f

* input midpoint, the system's own VDD/2
VMID mid 0 {vdd/2}
