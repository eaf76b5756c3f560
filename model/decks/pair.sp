* biaxon model bench: pair output against the input at fixed tail currents
.include $header
.include $netlist

VDD vdd 0 {vdd}
VREF vref 0 $vref
VDP dp 0 $dp
VDN dn 0 $dn
VX vind vref 0
RX vind vin 1k

* pair A's tail is a current source, as the mirror output that feeds it is, and pair B is held off
* by a 1 pA tail. The drains sit at the bus voltages of the core's operating point.
ITA ta 0 1u
ITB tb 0 1p
XP vin vref dp dn ta tb 0 mult

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach level $levels
  alter ITA dc = $$level
  dc VX -0.15 0.15 0.005
  let x = v(vin) - v(vref)
  let idn = -i(VDN)
  let idp = -i(VDP)
  wrdata pair.txt x idn idp
end
.endc
