* biaxon summing amplifier: two-stage Miller op-amp with rppd feedback resistor
.subckt sumamp VDD VSS VREF SUMN OUT FB IB EN ENB

* bias mirror
* 5 uA reference, wide and short for a low VDSsat because the tail has only 0.4 V at ss_cold
XMREF IB IB VDD VDD sg13_hv_pmos w=8u l=1u ng=1
* 1:1 tail, 5 uA
XMTAIL TAILP IB VDD VDD sg13_hv_pmos w=8u l=1u ng=1
* 14:1 class-A source, 70 uA
* It must exceed the largest current that Rf can take with SUM at its top rail (54 uA at ff_hot), or
* SUMN is dragged below VREF and SUM folds back when the inputs pass their range
XMSRC OUT IB VDD VDD sg13_hv_pmos w=112u l=1u ng=14

* input pair
* 15 kohm trades a quarter of the pair gm for slew rate (5 uA into 1.7 pF is 2.9 V/us)
* each as two 29 um segments in series, interleaved as drawn
XRS1A TAILP RS1 VSS rppd w=1u l=29u
XRS1B RS1 S1 VSS rppd w=1u l=29u
XRS2A TAILP RS2 VSS rppd w=1u l=29u
XRS2B RS2 S2 VSS rppd w=1u l=29u
* 24 um2 each for 1.3 mV sigma across the pair, nwell on the tail node for headroom
XM1 D1 VREF S1 TAILP sg13_hv_pmos w=12u l=2u ng=1
XM2 D2 SUMN S2 TAILP sg13_hv_pmos w=12u l=2u ng=1

* mirror load
* long and narrow, so its gm is 0.44 of the pair gm and its VT mismatch is scaled down as much
XM3 D2 D2 VSS VSS sg13_hv_nmos w=2u l=16u ng=1
XM4 D1 D2 VSS VSS sg13_hv_nmos w=2u l=16u ng=1

* output stage
* twice the source's units, so VGS at 70 uA stays near the mirror level as it was at 35 uA
XMDRV OUT D1 VSS VSS sg13_hv_nmos w=20u l=2u ng=2

* Miller compensation
* 15.5 kohm keeps the zero in the left half plane down to 11 uA in the driver, two 30 um segments
XRZ1 D1 RZ VSS rppd w=1u l=30u
XRZ2 RZ CZ VSS rppd w=1u l=30u
* 1.7 pF for a 1.3 to 1.5 MHz crossover
XCC CZ OUT cap_cmim w=34u l=34u

* feedback resistor
* four 7.75 kohm segments, 31.0 kohm at typ
XRF1 FB F1 VSS rppd w=1u l=29.9u
XRF2 F1 F2 VSS rppd w=1u l=29.9u
XRF3 F2 F3 VSS rppd w=1u l=29.9u
XRF4 F3 SUMN VSS rppd w=1u l=29.9u

* power-down parking
* minimum width, L = 1 um so the off leakage stays negligible
XSP IB EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XSN1 D1 ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XSN2 D2 ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* tail to VSS, so the PMOS pair is cut off rather than floating
XSN3 TAILP ENB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends sumamp
