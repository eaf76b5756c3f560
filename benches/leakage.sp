* biaxon parked weight cell leakage
.include ../analog/bias.spice
.include ../analog/wbuf.spice
.include ../analog/wcell.spice
.include common.inc

* 10 fA of current tolerance resolves a pA leakage; tighter settings stopped the sweep converging
.options abstol=1e-14 gmin=1e-15

* power-down: bias parks its rails, and the parked buffer holds the write line at VREF through its switch
XB vdd 0 ibias 0 vdd vref nb pb vbn2 vbc ioa itail vpre vprep bias
XW vdd 0 vref wl wl vref nb pb 0 vdd wbuf

* parked cell, its weight forced through an ammeter
VW force vref 0.4
VM force vw 0
XS wl vw vref 0 vdd 0 wcell

.control
* one sweep, so each level starts from the last one's solution
dc VW -0.4 0.4 0.4
let current = abs(i(vm))
let current_pa = current * 1e12
print current_pa
let leak = vecmax(current)
let leak_pa = leak * 1e12
let hold_ms = 0.5e-12 * 1e-3 / leak * 1e3
echo "leak_pa = $&leak_pa"
echo "hold_ms = $&hold_ms"
.endc
