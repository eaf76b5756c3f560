* OTANNO weight converter
.subckt wconv VW SN SP TAILA TAILB CLAMP CLAMPB VPRE VPREP VDD VSS

* I1 branch, on above VREF
XM1 D1 VW SN VSS sg13_hv_nmos w=1u l=7u ng=1      ; beta 12 uA/V2, about equal to M9
XM2 D1 D1 VDD VDD sg13_hv_pmos w=4u l=2u ng=1     ; diode, low VSG keeps M1 saturated at 2.7 V
XM3 D2 D1 VDD VDD sg13_hv_pmos w=4u l=2u ng=1     ; 1:1 copy of I1
XM4 D2 D2 VSS VSS sg13_hv_nmos w=6u l=2u ng=1     ; unit of the 1:4 tail mirror
XM5 TAILA D2 VSS VSS sg13_hv_nmos w=6u l=2u ng=1  ; four repeated units, low overdrive for pair headroom
XM6 TAILA D2 VSS VSS sg13_hv_nmos w=6u l=2u ng=1  ; tail unit 2
XM7 TAILA D2 VSS VSS sg13_hv_nmos w=6u l=2u ng=1  ; tail unit 3
XM8 TAILA D2 VSS VSS sg13_hv_nmos w=6u l=2u ng=1  ; tail unit 4

* I2 branch, on below VREF
XM9 D9 VW SP VDD sg13_hv_pmos w=1.72u l=4u ng=1   ; W trimmed so the sign gain ratio is centred between ss_cold and ff_hot
XM10 D9 D9 VSS VSS sg13_hv_nmos w=6u l=2u ng=1    ; unit of the 1:4 tail mirror
XM11 TAILB D9 VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; same units as pair A's tail
XM12 TAILB D9 VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; tail unit 2
XM13 TAILB D9 VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; tail unit 3
XM14 TAILB D9 VSS VSS sg13_hv_nmos w=6u l=2u ng=1 ; tail unit 4

* mirror gates held at their standing level while the output is clamped
* In power-down the levels are parked at the rails. At wake-up they come up from bias in well under
* a clock period, so a branch with tens of nA at a small weight need not charge its mirror alone.
XM15 D1 CLAMPB VPREP VDD sg13_hv_pmos w=1u l=1u ng=1 ; minimum switch, L = 1 um for leakage
XM16 D2 CLAMP VPRE VSS sg13_hv_nmos w=1u l=1u ng=1
XM17 D9 CLAMP VPRE VSS sg13_hv_nmos w=1u l=1u ng=1

* bleed on the tail-mirror gates
* About 2 nA, 1/30 of a mirror unit at the standing current, on both branches alike, so the
* zero-weight balance holds. It pulls the gate of a branch that a full-scale weight has cut off
* to VSS instead of leaving it to sub-picoamp currents, where the operating point is ill defined.
XM18 D2 VPRE VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1
XM19 D9 VPRE VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1
.ends wconv
