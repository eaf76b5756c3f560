* wdac settling through the level shifters, code 1 to 127 and back
.include ../analog/bias.spice
.include ../analog/lshift.spice
.include ../analog/wdac.spice
.include ../analog/wbuf.spice
.include common.inc

XB vdd 0 ibias vdd 0 vref nb pb vbn2 vbc ioa itail vpre vprep bias
XD vdd 0 vref nb pb d0 d0b d1 d1b d2 d2b d3 d3b d4 d4b d5 d5b d6 d6b tap wdac

* the write buffer as the tap's load, driving its line in unity gain
XBUF vdd 0 tap wl wl vref nb pb vdd 0 wbuf
XCPWL wl 0 cparasitic c=200f
XCP tap 0 cparasitic c=20f

* code bits from 1.2 V logic, 100 ohm and 2 ns edges
* D0 stays high, D1 to D6 rise at 1 us (code 127) and fall at 3 us (code 1).
VD0 s0 0 {vdd_logic}
VD0B s0b 0 0
VD1 s1 0 PWL(0 0 1u 0 1.002u {vdd_logic} 3u {vdd_logic} 3.002u 0)
VD1B s1b 0 PWL(0 {vdd_logic} 1u {vdd_logic} 1.002u 0 3u 0 3.002u {vdd_logic})
VD2 s2 0 PWL(0 0 1u 0 1.002u {vdd_logic} 3u {vdd_logic} 3.002u 0)
VD2B s2b 0 PWL(0 {vdd_logic} 1u {vdd_logic} 1.002u 0 3u 0 3.002u {vdd_logic})
VD3 s3 0 PWL(0 0 1u 0 1.002u {vdd_logic} 3u {vdd_logic} 3.002u 0)
VD3B s3b 0 PWL(0 {vdd_logic} 1u {vdd_logic} 1.002u 0 3u 0 3.002u {vdd_logic})
VD4 s4 0 PWL(0 0 1u 0 1.002u {vdd_logic} 3u {vdd_logic} 3.002u 0)
VD4B s4b 0 PWL(0 {vdd_logic} 1u {vdd_logic} 1.002u 0 3u 0 3.002u {vdd_logic})
VD5 s5 0 PWL(0 0 1u 0 1.002u {vdd_logic} 3u {vdd_logic} 3.002u 0)
VD5B s5b 0 PWL(0 {vdd_logic} 1u {vdd_logic} 1.002u 0 3u 0 3.002u {vdd_logic})
VD6 s6 0 PWL(0 0 1u 0 1.002u {vdd_logic} 3u {vdd_logic} 3.002u 0)
VD6B s6b 0 PWL(0 {vdd_logic} 1u {vdd_logic} 1.002u 0 3u 0 3.002u {vdd_logic})
RD0 s0 in0 100
RD0B s0b in0b 100
RD1 s1 in1 100
RD1B s1b in1b 100
RD2 s2 in2 100
RD2B s2b in2b 100
RD3 s3 in3 100
RD3B s3b in3b 100
RD4 s4 in4 100
RD4B s4b in4b 100
RD5 s5 in5 100
RD5B s5b in5b 100
RD6 s6 in6 100
RD6B s6b in6b 100

XL0 in0 in0b d0 d0b vdd 0 lshift
XL1 in1 in1b d1 d1b vdd 0 lshift
XL2 in2 in2b d2 d2b vdd 0 lshift
XL3 in3 in3b d3 d3b vdd 0 lshift
XL4 in4 in4b d4 d4b vdd 0 lshift
XL5 in5 in5b d5 d5b vdd 0 lshift
XL6 in6 in6b d6 d6b vdd 0 lshift

.control
save tap vref
tran 1n 5u

* finals at the end of each code
meas tran tap_high find v(tap) at=2.99u
meas tran tap_low find v(tap) at=4.99u
let lsb = (tap_high - tap_low) / 126
let band = lsb / 8

* last exit from the 1/8 LSB band after each 1.2 V edge (midpoint at 1 ns)
let errup = abs(v(tap) - tap_high)
let errdown = abs(v(tap) - tap_low)
meas tran exit_up when errup=$&band cross=last from=1u to=2.99u
meas tran exit_down when errdown=$&band cross=last from=3u to=4.99u
let settle_up_ns = (exit_up - 1.001u) * 1e9
let settle_down_ns = (exit_down - 3.001u) * 1e9
let lsb_mv = lsb * 1e3
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "step_lsb_mv = $&lsb_mv"
.endc
.end
