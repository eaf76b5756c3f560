* Bias copies for the layer's second column, on the shared NB and PB rails
.subckt biasb VDD VSS NB PB EN ENB IOA ITAIL VPRE VPREP

* outputs to the amplifier and the activation tail, as bias gives the first column
XM7 IOA NB VSS VSS sg13_hv_nmos w=10u l=4u ng=1        ; 5 uA into the op-amp reference diode
XM8 ITAIL NB VSS VSS sg13_hv_nmos w=20u l=8u ng=2      ; 5 uA activation tail, L = 8 um as in bias
XM18 ITAIL EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1      ; parks the activation tail high

* converter mirror-gate levels of this column's own precharge
* Each column takes up its own converters' current while clamped, so neither column's wake-up
* moves the other's mirror gates.
XM19 VPRE VPRE VSS VSS sg13_hv_nmos w=96u l=2u ng=16   ; 16 tail-mirror units at 1 uA
XM20 VPRE PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1       ; 1 uA
XM21 VPRE ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1      ; parks the level at VSS
XM22 VPREP VPREP VDD VDD sg13_hv_pmos w=64u l=2u ng=16 ; 16 converter PMOS diode units at 1 uA
XM23 VPREP NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 1 uA
XM24 VPREP EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1      ; parks the level at VDD
.ends biasb
