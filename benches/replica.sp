* biaxon replica loops: loop gain of the SN and SP followers at zero and full-scale weights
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

* Tian probes, shunt drain side driving the replica side
VPN snf sn dc 0 ac 0
IPN 0 snf dc 0 ac 0
VPP spf sp dc 0 ac 0
IPP 0 spf dc 0 ac 0

XC vdd 0 vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 en enb cl clb hold holdb sumf sumf sum sn snf sp spf actp actn core

* replica drain monitors: copies of XM10 and XM20 driven by the block's own node voltages,
* so the margin reads the same on the schematic and on the extracted layout
EMDN mdn 0 xc.xr.drn 0 1
EMGN mgn 0 xc.xr.grn 0 1
EMSN msn 0 sn 0 1
XMM10 mdn mgn msn 0 sg13_hv_nmos w=16u l=7u ng=1
EMDP mdp 0 xc.xr.drp 0 1
EMGP mgp 0 xc.xr.grp 0 1
EMSP msp 0 sp 0 1
EMBP mbp 0 vdd 0 1
XMM20 mdp mgp msp mbp sg13_hv_pmos w=27.52u l=4u ng=1

.control
* weights at 0 V
alter VW dc = 0
op
let mn = 1000 * (v(xc.xr.drn) - v(sn) - @n.xmm10.nsg13_hv_nmos[vdss])
let mp = 1000 * (v(sp) - v(xc.xr.drp) - abs(@n.xmm20.nsg13_hv_pmos[vdss]))
echo "drain_margin_mv = $&mn"
echo "drain_margin_mv = $&mp"
alter VPN ac = 1
alter IPN ac = 0
ac dec 20 1 1g
alter VPN ac = 0
alter IPN ac = 1
ac dec 20 1 1g
alter IPN ac = 0
let t = -1 / (1 - 1 / (2 * (ac1.i(vpn) * ac2.v(snf) - ac1.v(snf) * ac2.i(vpn)) + ac1.v(snf) + ac2.i(vpn)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "SN loop at w = 0: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"

alter VPP ac = 1
alter IPP ac = 0
ac dec 20 1 1g
alter VPP ac = 0
alter IPP ac = 1
ac dec 20 1 1g
alter IPP ac = 0
let t = -1 / (1 - 1 / (2 * (ac3.i(vpp) * ac4.v(spf) - ac3.v(spf) * ac4.i(vpp)) + ac3.v(spf) + ac4.i(vpp)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "SP loop at w = 0: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"

* weights at 0.4 V
alter VW dc = 0.4
op
let mn = 1000 * (v(xc.xr.drn) - v(sn) - @n.xmm10.nsg13_hv_nmos[vdss])
let mp = 1000 * (v(sp) - v(xc.xr.drp) - abs(@n.xmm20.nsg13_hv_pmos[vdss]))
echo "drain_margin_mv = $&mn"
echo "drain_margin_mv = $&mp"
alter VPN ac = 1
alter IPN ac = 0
ac dec 20 1 1g
alter VPN ac = 0
alter IPN ac = 1
ac dec 20 1 1g
alter IPN ac = 0
let t = -1 / (1 - 1 / (2 * (ac5.i(vpn) * ac6.v(snf) - ac5.v(snf) * ac6.i(vpn)) + ac5.v(snf) + ac6.i(vpn)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "SN loop at w = 0.4: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"

alter VPP ac = 1
alter IPP ac = 0
ac dec 20 1 1g
alter VPP ac = 0
alter IPP ac = 1
ac dec 20 1 1g
alter IPP ac = 0
let t = -1 / (1 - 1 / (2 * (ac7.i(vpp) * ac8.v(spf) - ac7.v(spf) * ac8.i(vpp)) + ac7.v(spf) + ac8.i(vpp)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "SP loop at w = 0.4: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"

* weights at -0.4 V
alter VW dc = -0.4
op
let mn = 1000 * (v(xc.xr.drn) - v(sn) - @n.xmm10.nsg13_hv_nmos[vdss])
let mp = 1000 * (v(sp) - v(xc.xr.drp) - abs(@n.xmm20.nsg13_hv_pmos[vdss]))
echo "drain_margin_mv = $&mn"
echo "drain_margin_mv = $&mp"
alter VPN ac = 1
alter IPN ac = 0
ac dec 20 1 1g
alter VPN ac = 0
alter IPN ac = 1
ac dec 20 1 1g
alter IPN ac = 0
let t = -1 / (1 - 1 / (2 * (ac9.i(vpn) * ac10.v(snf) - ac9.v(snf) * ac10.i(vpn)) + ac9.v(snf) + ac10.i(vpn)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "SN loop at w = -0.4: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"

alter VPP ac = 1
alter IPP ac = 0
ac dec 20 1 1g
alter VPP ac = 0
alter IPP ac = 1
ac dec 20 1 1g
alter IPP ac = 0
let t = -1 / (1 - 1 / (2 * (ac11.i(vpp) * ac12.v(spf) - ac11.v(spf) * ac12.i(vpp)) + ac11.v(spf) + ac12.i(vpp)))
let tdb = db(t)
let t0 = tdb[0]
let tph = 180 / pi * cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm = 180 + phase
* margin read in (-180, 180], so a loop whose phase has wrapped past -360 reads negative
let pm = pm - 360 * floor((pm + 180) / 360)
echo "SP loop at w = -0.4: dc gain $&t0 dB, unity gain at $&ugf Hz"
echo "pm_deg = $&pm"
.endc
