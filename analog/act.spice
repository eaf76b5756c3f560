* biaxon activation: NMOS pair with rppd loads, tanh of SUM - VREF
.subckt act VDD VSS SUM VREF ACTP ACTN TAIL

* input pair
* W/L = 1, so the pair's lower VGS keeps the tail 80 mV or more out of triode at |SUM - VREF| <= 0.3 V
* on slow process, where W/L = 0.5 left 12 mV; the tail is fully steered well before 0.5 V
XM1 ACTN SUM TAIL VSS sg13_hv_nmos w=4u l=4u ng=1
XM2 ACTP VREF TAIL VSS sg13_hv_nmos w=4u l=4u ng=1

* loads, 159 kohm at typ
* 0.8 V differential at full steering, conducting drain stays 0.7 V out of triode at ss_cold
XRP VDD ACTP VSS rppd w=1u l=620u
XRN VDD ACTN VSS rppd w=1u l=620u
.ends act
