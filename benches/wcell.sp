* biaxon weight cell written by the buffer through its strobe
.include ../analog/bias.spice
.include ../analog/wbuf.spice
.include ../analog/wcell.spice
.include ../analog/lshift.spice
.include common.inc

* bias rails
XB vdd 0 ibias vdd 0 vref nb pb vbn2 vbc ioa itail vpre vprep bias

* DAC tap: +0.4, then -0.4, +0.4 and 0 V from VREF, each 50 ns after the strobe rises
VIN tap vref pwl(0 0.4 2.05u 0.4 2.052u -0.4 3.05u -0.4 3.052u 0.4 4.05u 0.4 4.052u 0)
RIN tap in 1k

* buffer on its own supply branch
VEN en 0 {vdd}
VENB enb 0 0
VDDB vdd vddb 0
XW vddb 0 in wl wl vref nb pb en enb wbuf

* strobe of cell 0 from the 1.2 V logic, high for the first 500 ns of every microsecond
* It starts high, so the operating point finds the cell on the line and not floating.
VST st 0 pulse({vdd_logic} 0 0.5u 2n 2n 498n 1u)
VSTB stb 0 pulse(0 {vdd_logic} 0.5u 2n 2n 498n 1u)
RST st sti 100
RSTB stb stbi 100
XL sti stbi ws wsb vdd 0 lshift

* write line: wiring across two columns and 16 cells
XCP wl 0 cparasitic c=200f
XS0 wl vw0 vref ws vdd 0 wcell
XS1 wl vw1 vref 0 vdd 0 wcell
XS2 wl vw2 vref 0 vdd 0 wcell
XS3 wl vw3 vref 0 vdd 0 wcell
XS4 wl vw4 vref 0 vdd 0 wcell
XS5 wl vw5 vref 0 vdd 0 wcell
XS6 wl vw6 vref 0 vdd 0 wcell
XS7 wl vw7 vref 0 vdd 0 wcell
XS8 wl vw8 vref 0 vdd 0 wcell
XS9 wl vw9 vref 0 vdd 0 wcell
XS10 wl vw10 vref 0 vdd 0 wcell
XS11 wl vw11 vref 0 vdd 0 wcell
XS12 wl vw12 vref 0 vdd 0 wcell
XS13 wl vw13 vref 0 vdd 0 wcell
XS14 wl vw14 vref 0 vdd 0 wcell
XS15 wl vw15 vref 0 vdd 0 wcell

* parked cells hold their weights, here at VREF
RH1 vw1 vref 1g
RH2 vw2 vref 1g
RH3 vw3 vref 1g
RH4 vw4 vref 1g
RH5 vw5 vref 1g
RH6 vw6 vref 1g
RH7 vw7 vref 1g
RH8 vw8 vref 1g
RH9 vw9 vref 1g
RH10 vw10 vref 1g
RH11 vw11 vref 1g
RH12 vw12 vref 1g
RH13 vw13 vref 1g
RH14 vw14 vref 1g
RH15 vw15 vref 1g

.control
save v(vdd) v(ws) v(wsb) v(tap) v(vw0) v(wl) i(vddb)
tran 1n 4.7u 0 1n
let supply = v(vdd)[0]
let high = 0.95 * supply
let low = 0.05 * supply

* buffer current, quiet line before the first strobe
meas tran ibuf avg i(vddb) from=0.3u to=0.9u
let ibuf_ua = ibuf * 1e6
echo "ibuf_ua = $&ibuf_ua"

* strobes at 2, 3 and 4 us write -0.4 V over +0.4 V, +0.4 V over -0.4 V and 0 V over +0.4 V
let settle = 0
let inj_max = 0
let inj_min = 0
let injection = 0
foreach k 2 3 4
  let tdelay = $k * 1e-6 + 0.4e-6
  let tstep = $k * 1e-6 + 50e-9
  meas tran tws when v(ws)=$&high fall=1 td=$&tdelay
  meas tran twsb when v(wsb)=$&low rise=1 td=$&tdelay
  let tclose = min(tws, twsb)
  meas tran tshut when v(ws)=$&low fall=1 td=$&tdelay
  meas tran vbefore find v(vw0) at=$&tclose
  meas tran vtap find v(tap) at=$&tclose
  let tafter = tshut + 100n
  meas tran vafter find v(vw0) at=$&tafter
  let err = abs(vbefore - vtap) * 1000
  let inj = (vafter - vbefore) * 1000
  let window = (tclose - tstep) * 1e9
  echo "cycle at $k us: strobe open $&window ns after the step, error $&err mV, injection $&inj mV"
  if err > settle
    let settle = err
  end
  if abs(inj) > injection
    let injection = abs(inj)
  end
  if inj > inj_max
    let inj_max = inj
  end
  if inj < inj_min
    let inj_min = inj
  end
end
let spread = inj_max - inj_min
echo "settle_error_mv = $&settle"
echo "injection_mv = $&injection"
echo "injection_spread_mv = $&spread"
.endc
