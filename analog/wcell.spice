* Weight storage cell: hv transmission gate from the write line, dummies, hold capacitor
.subckt wcell WL VW VREF WS VDD VSS

* local complement of WS
* A level shifter's OUTB rises several ns before its OUT falls when a strobe ends, and dummies
* driven from both outputs left -5.4 mV of injection, so every gate of the cell switches from WS
* and its own complement WX (doc/notes/wcell-injection.rst).
XIP WX WS VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XIN WX WS VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* write gate
XMN WL WS VW VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP WL WX VW VDD sg13_hv_pmos w=1u l=0.5u ng=1

* half-size dummies in antiphase, source and drain both on VW
XDN VW WX VW VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XDP VW WS VW VDD sg13_hv_pmos w=0.5u l=0.5u ng=1

* 0.5 pF, top plate on VW so the bottom plate's substrate load sits on VREF
XC VW VREF cap_cmim w=18.2u l=18.2u
.ends wcell
