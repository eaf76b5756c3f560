* Weight write buffer: two-stage Miller op-amp, FB tied to OUT by the parent for unity gain, driving the shared write line
.subckt wbuf VDD VSS IN FB OUT VREF NB PB EN ENB

* input pair
* NMOS, because a PMOS pair runs out of headroom at VREF + 0.44 V on 2.7 V at ss_cold.
* Wide and long, so it stays in weak inversion and the tail keeps 0.2 V at a 0.91 V input.
XMT TAIL NB VSS VSS sg13_hv_nmos w=4u l=4u ng=1         ; 2 uA
XM1 DA FB TAIL VSS sg13_hv_nmos w=40u l=4u ng=1
XM2 DB IN TAIL VSS sg13_hv_nmos w=40u l=4u ng=1

* mirror load, long so its mismatch adds little to the pair's
XM3 DA DA VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XM4 DB DA VDD VDD sg13_hv_pmos w=4u l=4u ng=1

* output stage
* Short driver for a small load on DB, with gm enough to keep the second pole well above
* crossover with the 0.5 pF cell on the line. The 7 uA sink pulls the line down at the slew rate.
XMD OUT DB VDD VDD sg13_hv_pmos w=28u l=0.5u ng=1
XMS OUT NB VSS VSS sg13_hv_nmos w=14u l=4u ng=1         ; 7 uA

* Miller compensation
* 30 kohm puts the zero in the left half plane near the second pole
XRZ1 DB RZ VSS rppd w=1u l=58u
XRZ2 RZ CZ VSS rppd w=1u l=58u
XCC CZ OUT cap_cmim w=19u l=19u                         ; 0.54 pF

* power-down parking
* OUT goes to VREF, so the open write gates hold no voltage across them
XSP DB EN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XSN OUT ENB VREF VSS sg13_hv_nmos w=1u l=1u ng=1
.ends wbuf
