* biaxon weight buffer loop gain on its write line
.include ../analog/bias.spice
.include ../analog/wbuf.spice
.include ../analog/wcell.spice
.include common.inc

* bias rails
XB vdd 0 ibias vdd 0 vref nb pb vbn2 vbc ioa itail vpre vprep bias

* enabled buffer driven from a DAC tap
VEN en 0 {vdd}
VENB enb 0 0
VIN tap vref dc 0
RIN tap in 1k
* Tian probe between the write line and the buffer's feedback input
VPS wl fb dc 0 ac 0
IPS 0 wl dc 0 ac 0
XW vdd 0 in fb wl vref nb pb en enb wbuf

* write line: wiring across two columns and 16 cells
XCP wl 0 cparasitic c=200f
VWS ws 0 {vdd}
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
op
let supply = v(vdd)
set supply = $&supply

* with the cell
alter VWS dc = $supply
alter VIN dc = -0.4
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac1.i(vps) * ac2.v(wl) - ac1.v(wl) * ac2.i(vps)) + ac1.v(wl) + ac2.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
let pm = pm - 360 * floor((pm + 180) / 360)
let ugf_mhz = ugf / 1e6
echo "loop with the cell at IN = VREF + -0.4 V: dc gain $&t0 dB, unity gain at $&ugf_mhz MHz"
echo "pm_deg = $&pm"
alter VIN dc = 0
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac3.i(vps) * ac4.v(wl) - ac3.v(wl) * ac4.i(vps)) + ac3.v(wl) + ac4.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
let pm = pm - 360 * floor((pm + 180) / 360)
let ugf_mhz = ugf / 1e6
echo "loop with the cell at IN = VREF + 0 V: dc gain $&t0 dB, unity gain at $&ugf_mhz MHz"
echo "pm_deg = $&pm"
alter VIN dc = 0.4
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac5.i(vps) * ac6.v(wl) - ac5.v(wl) * ac6.i(vps)) + ac5.v(wl) + ac6.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
let pm = pm - 360 * floor((pm + 180) / 360)
let ugf_mhz = ugf / 1e6
echo "loop with the cell at IN = VREF + 0.4 V: dc gain $&t0 dB, unity gain at $&ugf_mhz MHz"
echo "pm_deg = $&pm"

* without the cell
alter VWS dc = 0
alter VIN dc = -0.4
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac7.i(vps) * ac8.v(wl) - ac7.v(wl) * ac8.i(vps)) + ac7.v(wl) + ac8.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
let pm = pm - 360 * floor((pm + 180) / 360)
let ugf_mhz = ugf / 1e6
echo "loop without the cell at IN = VREF + -0.4 V: dc gain $&t0 dB, unity gain at $&ugf_mhz MHz"
echo "pm_deg = $&pm"
alter VIN dc = 0
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac9.i(vps) * ac10.v(wl) - ac9.v(wl) * ac10.i(vps)) + ac9.v(wl) + ac10.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
let pm = pm - 360 * floor((pm + 180) / 360)
let ugf_mhz = ugf / 1e6
echo "loop without the cell at IN = VREF + 0 V: dc gain $&t0 dB, unity gain at $&ugf_mhz MHz"
echo "pm_deg = $&pm"
alter VIN dc = 0.4
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac11.i(vps) * ac12.v(wl) - ac11.v(wl) * ac12.i(vps)) + ac11.v(wl) + ac12.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
let pm = pm - 360 * floor((pm + 180) / 360)
let ugf_mhz = ugf / 1e6
echo "loop without the cell at IN = VREF + 0.4 V: dc gain $&t0 dB, unity gain at $&ugf_mhz MHz"
echo "pm_deg = $&pm"
* margins read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
.endc
