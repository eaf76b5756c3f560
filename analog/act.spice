* biaxon activation: NMOS pair with rppd loads, tanh of SUM - VREF
.subckt act VDD VSS SUM VREF ACTP ACTN TAIL

* input pair
* W/L = 1, so the pair's lower VGS keeps the tail 80 mV or more out of triode at |SUM - VREF| <= 0.3 V
* on slow process, where W/L = 0.5 left 12 mV; the tail is fully steered well before 0.5 V
XM1 ACTN SUM TAIL VSS sg13_hv_nmos w=4u l=4u ng=1
XM2 ACTP VREF TAIL VSS sg13_hv_nmos w=4u l=4u ng=1

* loads, 159 kohm at typ, each as ten 62 um segments in series as drawn
* 0.8 V differential at full steering, conducting drain stays 0.7 V out of triode at ss_cold
XRP1 VDD RP1 VSS rppd w=1u l=62u
XRP2 RP1 RP2 VSS rppd w=1u l=62u
XRP3 RP2 RP3 VSS rppd w=1u l=62u
XRP4 RP3 RP4 VSS rppd w=1u l=62u
XRP5 RP4 RP5 VSS rppd w=1u l=62u
XRP6 RP5 RP6 VSS rppd w=1u l=62u
XRP7 RP6 RP7 VSS rppd w=1u l=62u
XRP8 RP7 RP8 VSS rppd w=1u l=62u
XRP9 RP8 RP9 VSS rppd w=1u l=62u
XRP10 RP9 ACTP VSS rppd w=1u l=62u
XRN1 VDD RN1 VSS rppd w=1u l=62u
XRN2 RN1 RN2 VSS rppd w=1u l=62u
XRN3 RN2 RN3 VSS rppd w=1u l=62u
XRN4 RN3 RN4 VSS rppd w=1u l=62u
XRN5 RN4 RN5 VSS rppd w=1u l=62u
XRN6 RN5 RN6 VSS rppd w=1u l=62u
XRN7 RN6 RN7 VSS rppd w=1u l=62u
XRN8 RN7 RN8 VSS rppd w=1u l=62u
XRN9 RN8 RN9 VSS rppd w=1u l=62u
XRN10 RN9 ACTN VSS rppd w=1u l=62u
.ends act
