* wdac DC transfer over all 127 codes
.include ../analog/bias.spice
.include ../analog/wdac.spice
.include ../analog/wbuf.spice
.include common.inc

XB vdd 0 ibias vdd 0 vref nb pb vbn2 vbc ioa itail vpre vprep bias

* DAC supply and reference through ammeters
VIDAC vdd vdac 0
VIREF vref vrefdac 0
XD vdac 0 vrefdac nb pb d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b d6 d6b tap wdac

* the write buffer as the tap's load, driving its line in unity gain
XBUF vdd 0 tap wl wl vref nb pb vdd 0 wbuf
XCPWL wl 0 cparasitic c=200f
XCP tap 0 cparasitic c=20f

* code bits at 3.3 V from the swept code, u = 1 to 127
VCODE code 0 1
.func bit(u, d) = floor(u / d) - 2 * floor(u / (2 * d))
BD0 d0 0 V = {vdd} * bit(floor(v(code) + 0.5), 1)
BD0B d0b 0 V = {vdd} * (1 - bit(floor(v(code) + 0.5), 1))
BD1 d1 0 V = {vdd} * bit(floor(v(code) + 0.5), 2)
BD1B d1b 0 V = {vdd} * (1 - bit(floor(v(code) + 0.5), 2))
BD2 d2 0 V = {vdd} * bit(floor(v(code) + 0.5), 4)
BD2B d2b 0 V = {vdd} * (1 - bit(floor(v(code) + 0.5), 4))
BD3 d3 0 V = {vdd} * bit(floor(v(code) + 0.5), 8)
BD3B d3b 0 V = {vdd} * (1 - bit(floor(v(code) + 0.5), 8))
BD4 d4 0 V = {vdd} * bit(floor(v(code) + 0.5), 16)
BD4B d4b 0 V = {vdd} * (1 - bit(floor(v(code) + 0.5), 16))
BD5 d5 0 V = {vdd} * bit(floor(v(code) + 0.5), 32)
BD5B d5b 0 V = {vdd} * (1 - bit(floor(v(code) + 0.5), 32))
BD6 d6 0 V = {vdd} * bit(floor(v(code) + 0.5), 64)
BD6B d6b 0 V = {vdd} * (1 - bit(floor(v(code) + 0.5), 64))

.control
dc vcode 1 127 1
let code = v(code)
let out = v(tap) - v(vref)

* best-fit line
let cm = mean(code)
let om = mean(out)
let slope = mean((code - cm) * (out - om)) / mean((code - cm) * (code - cm))
let icept = om - slope * cm
let inl = (out - icept - slope * code) / slope
let dnl = (out[1,126] - out[0,125]) / slope - 1
let lsb_mv = slope * 1e3
let top_mv = out[126] * 1e3
let bottom_mv = out[0] * 1e3
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let vref_current_na = vecmax(abs(i(viref))) * 1e9
let idac_ua = mean(i(vidac)) * 1e6
echo "lsb_mv = $&lsb_mv"
echo "top_mv = $&top_mv"
echo "bottom_mv = $&bottom_mv"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "vref_current_na = $&vref_current_na"
echo "idac_ua = $&idac_ua"
.endc
.end
