* Drain-bus cascodes and PMOS cascode mirror
.subckt summer DP DN SUMN LP X1 X2 VBN2 VBC NB EN ENB VDD VSS

* bus cascodes, both at one gate so DP and DN track
XM1 LP VBN2 DP VSS sg13_hv_nmos w=60u l=1u ng=6   ; overdrive near 0.1 V at 24 uA keeps the buses together
XM2 SUMN VBN2 DN VSS sg13_hv_nmos w=60u l=1u ng=6 ; matched to M1

* standing bus current
* 20 uA on each bus keeps the mirror out of weak inversion at small weights, which closes its
* headroom window at ff_hot (about 40 mV left for the cascodes without it)
XM7 DP NB VSS VSS sg13_hv_nmos w=40u l=4u ng=4    ; twenty 1 uA units of the NB rail
XM8 DN NB VSS VSS sg13_hv_nmos w=40u l=4u ng=4    ; matched to M7

* cascode mirror, LP side diode
XM3 X1 LP VDD VDD sg13_hv_pmos w=60u l=2u ng=6    ; 120 um2, overdrive 0.25 V at 50 uA raises LP at small currents
XM4 LP VBC X1 VDD sg13_hv_pmos w=80u l=1u ng=8    ; wide cascode, small VDSsat at the top of the current range
XM5 X2 LP VDD VDD sg13_hv_pmos w=60u l=2u ng=6    ; mirror output
XM6 SUMN VBC X2 VDD sg13_hv_pmos w=80u l=1u ng=8  ; output cascode

* power-down parking
* minimum width, L = 1 um so the off leakage stays negligible
XP1 LP EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XP2 X1 EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XP3 X2 EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XP4 DP ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XP5 DN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends summer
