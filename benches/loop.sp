* biaxon summing amplifier loop: loop gain at the op-amp output, activation loading SUM
.include ../analog/core.spice
.include common.inc

* enabled, clamp open (nets cl and clb: no net is named like a cell, see doc/notes/probe-rename.rst)
VEN en 0 {vdd}
VENB enb 0 0
VCL cl 0 0
VCLB clb 0 {vdd}
VHD hold 0 0
VHDB holdb 0 {vdd}

* inputs at +100 mV, all weights from one source
VX xin mid 0.1
VW win mid 0
RI0 xin vin0 1k
RI1 xin vin1 1k
RI2 xin vin2 1k
RI3 xin vin3 1k
RI4 xin vin4 1k
RI5 xin vin5 1k
RI6 xin vin6 1k
RI7 xin vin7 1k
RW0 win vw0 1k
RW1 win vw1 1k
RW2 win vw2 1k
RW3 win vw3 1k
RW4 win vw4 1k
RW5 win vw5 1k
RW6 win vw6 1k
RW7 win vw7 1k

* Tian probe, op-amp output driving Rf, clamp and activation
VPS sumo sumf dc 0 ac 0
IPS 0 sumo dc 0 ac 0

XC vdd 0 vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 en enb cl clb hold holdb sumo sumf sum sn sn sp sp actp actn core

.control
* weights at 0 V
alter VW dc = 0
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac1.i(vps) * ac2.v(sumo) - ac1.v(sumo) * ac2.i(vps)) + ac1.v(sumo) + ac2.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
wrdata loop.txt tdb tph
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "loop at w = 0: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"

* weights at 0.4 V
alter VW dc = 0.4
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac3.i(vps) * ac4.v(sumo) - ac3.v(sumo) * ac4.i(vps)) + ac3.v(sumo) + ac4.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "loop at w = 0.4: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"

* weights at -0.4 V
alter VW dc = -0.4
alter VPS ac = 1
alter IPS ac = 0
ac dec 20 1 1g
alter VPS ac = 0
alter IPS ac = 1
ac dec 20 1 1g
alter IPS ac = 0
let t = -1 / (1 - 1 / (2 * (ac5.i(vps) * ac6.v(sumo) - ac5.v(sumo) * ac6.i(vps)) + ac5.v(sumo) + ac6.i(vps)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "loop at w = -0.4: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"
.endc
