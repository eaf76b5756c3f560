* biaxon model bench: converter branch and tail currents against the weight, one synapse
.include $header
.include $netlist

* rails and bias at the core's operating point
VDD vdd 0 {vdd}
VREF vref 0 $vref
VSN sn 0 $sn
VSP sp 0 $sp
VPRE vpre 0 $vpre
VPREP vprep 0 $vprep
VCL clamp 0 0
VCLB clampb 0 {vdd}
VDP dp 0 $dp
VDN dn 0 $dn

* weight through its source resistance, input at VREF
VW vwd vref 0
RW vwd vw 1k

* tails through ammeters, so each pair sets its own tail voltage
XC vw sn sp taila tailb clamp clampb vpre vprep vdd 0 wconv
VTA taila ta 0
VTB tailb tb 0
XP vref vref dp dn ta tb 0 mult

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VW -0.5 0.5 0.005
let w = v(vw) - v(vref)
let i1 = i(VSN)
let i2 = -i(VSP)
let ta = -i(VTA)
let tb = -i(VTB)
wrdata converter.txt w i1 i2 ta tb
.endc
