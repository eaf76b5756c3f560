* biaxon model bench: feedback resistor of the summing amplifier, amplifier parked
.include $header
.include $netlist

VDD vdd 0 {vdd}
VREF vref 0 $vref
VEN en 0 0
VENB enb 0 {vdd}
VSUMN sumn 0 $sumn
VFB fb vref 0
ROUT out vref 1meg
XS vdd 0 vref sumn out fb ib en enb sumamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VFB -0.6 0.6 0.01
let vout = v(fb) - v(sumn)
let inet = -i(VSUMN)
wrdata rf.txt vout inet
.endc
