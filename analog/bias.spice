* Bias distribution from IBIAS
.subckt bias VDD VSS IBIAS EN ENB VREF NB PB VBN2 VBC IOA ITAIL VPRE VPREP

* input branch, opened in power-down
XM1 IBIAS EN NB VSS sg13_hv_nmos w=2u l=0.5u ng=1      ; series switch, 2.5 V of gate drive when on
XM2 NB NB VSS VSS sg13_hv_nmos w=20u l=4u ng=2         ; 10 units of 2u/4u, 1 uA a unit
XM3 NB ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1         ; parks the NMOS rail

* PMOS rail
XM4 PB NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1          ; 2 uA
XM5 PB PB VDD VDD sg13_hv_pmos w=8u l=4u ng=1          ; two PMOS units of 4u/4u
XM6 PB EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1          ; parks the PMOS rail

* outputs to the amplifier and the activation tail
XM7 IOA NB VSS VSS sg13_hv_nmos w=10u l=4u ng=1        ; 5 uA into the op-amp reference diode
XM8 ITAIL NB VSS VSS sg13_hv_nmos w=20u l=8u ng=2      ; 5 uA activation tail, L = 8 um halves the drift with TAIL that skewed the two swings
XM18 ITAIL EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1      ; parks the activation tail high, which cuts its NMOS pair off

* VBN2, VREF plus a VT-free step
XM9 VDD VREF E VSS sg13_hv_nmos w=20u l=1u ng=2        ; wide follower, overdrive near zero
XM10 VBN2 VBN2 E VSS sg13_hv_nmos w=1u l=8u ng=1       ; narrow diode, overdrive about 0.4 V sets the step
XM11 VBN2 PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1       ; 1 uA into the diode
XM12 E NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1          ; 2 uA, follower plus diode
XM13 VBN2 ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1      ; parks the cascode gates
XM17 E EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1          ; parks E high, so XM9 carries nothing while XM12 is off

* VBC, a diode and a resistor drop below VDD
* The drop tracks VT, and the rppd's small spread keeps the mirror and its cascodes inside a
* window that is only about 270 mV wide at ff_hot
XM14 VBD VBD VDD VDD sg13_hv_pmos w=1u l=3u ng=1       ; VSG about VT plus 0.2 V at 1 uA
XR14 VBD VBC VSS rppd w=0.5u l=558u                    ; 290 kohm, 0.29 V at typ
XM15 VBC NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1        ; 1 uA
XM16 VBC EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1        ; parks the mirror cascodes

* converter mirror-gate levels for the array's precharge
XM19 VPRE VPRE VSS VSS sg13_hv_nmos w=96u l=2u ng=16   ; 16 tail-mirror units at 1 uA, one unit's gate at the 62 nA standing current
XM20 VPRE PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1       ; 1 uA
XM21 VPRE ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1      ; parks the level at VSS
XM22 VPREP VPREP VDD VDD sg13_hv_pmos w=64u l=2u ng=16 ; 16 converter PMOS diode units at 1 uA
XM23 VPREP NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 1 uA
XM24 VPREP EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1      ; parks the level at VDD
.ends bias
