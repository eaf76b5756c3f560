* biaxon model bench: summer output current against the two bus currents
.include $header
.include $netlist

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VNB nb 0 $nb
VBN2 vbn2 0 $vbn2
VBC vbc 0 $vbc

* the pairs sink the bus currents, the amplifier holds SUMN at VREF
IDP dpi 0 0
IDN dni 0 0
VADP dp dpi 0
VADN dn dni 0
VSUMN sumn 0 $sumn
XS dp dn sumn lp x1 x2 vbn2 vbc nb en enb vdd 0 summer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level $levels
  alter IDN dc = $$level
  dc IDP 0 60e-6 5e-6
  let idp = i(VADP)
  let idn = i(VADN)
  let inet = i(VSUMN)
  wrdata summer.txt idp idn inet
end
.endc
