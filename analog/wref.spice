* Threshold replicas for the converter sources SN and SP
.subckt wref VDD VSS VREF SN SNF SP SPF NB PB EN ENB

* replica gates, VREF only while enabled
XM1 GRN EN VREF VSS sg13_hv_nmos w=1u l=0.5u ng=1      ; gate-only node, size sets nothing but leakage
XM2 GRN ENB VREF VDD sg13_hv_pmos w=1u l=0.5u ng=1     ; other half of the gate
XM3 GRN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1        ; parks the NMOS replica off
XM4 GRP EN VREF VSS sg13_hv_nmos w=1u l=0.5u ng=1      ; gate for the PMOS replica
XM5 GRP ENB VREF VDD sg13_hv_pmos w=1u l=0.5u ng=1     ; other half
XM6 GRP EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1         ; parks the PMOS replica off

* NMOS follower loop for SN
XM10 DRN GRN SN VSS sg13_hv_nmos w=16u l=7u ng=1       ; 16 converter copies at 1 uA, so 62 nA stands in each converter at zero weight
XM11 DRN PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1        ; 1 uA into the replica drain
XM12 VDD DRN GSN VSS sg13_hv_nmos w=2u l=1u ng=1       ; follower lifts the replica drain above the shunt gate
XM13 GSN NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1        ; 1 uA follower bias
XM14 SNF GSN VSS VSS sg13_hv_nmos w=4u l=2u ng=1        ; shunt, carries replica plus all I1
XC1 DRN VSS cap_cmim w=24u l=24u                       ; dominant pole, keeps crossover well below the SN pole with the drawn array's bus load
XM15 DRN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1       ; park follower off
XM16 GSN ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1       ; park shunt off
XM17 SN EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1         ; SN to VDD so every converter is off

* PMOS follower loop for SP
XM20 DRP GRP SP VDD sg13_hv_pmos w=27.52u l=4u ng=1    ; 16 converter copies at 1 uA
XM21 DRP NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1        ; 1 uA out of the replica drain
XM22 VSS DRP GSP VDD sg13_hv_pmos w=4u l=1u ng=1       ; follower lowers the shunt gate below the replica drain
XM23 GSP PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1        ; 1 uA follower bias
XM24 SPF GSP VDD VDD sg13_hv_pmos w=12u l=2u ng=1       ; shunt, carries replica plus all I2
XC2 DRP VDD cap_cmim w=24u l=24u                       ; dominant pole, keeps crossover well below the SP pole with the drawn array's bus load
XM25 DRP EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1        ; park follower off
XM26 GSP EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1        ; park shunt off
XM27 SP ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1        ; SP to VSS so every converter is off
.ends wref
