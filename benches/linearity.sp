* biaxon linearity: 9 x 9 grid of x and w, all eight synapses equal, core with the loop closed
.include ../analog/core.spice
.include common.inc

* enabled, clamp open
VEN en 0 {vdd}
VENB enb 0 0
VCL clamp 0 0
VCLB clampb 0 {vdd}
VHD hold 0 0
VHDB holdb 0 {vdd}

* all inputs and all weights through their own 1 kohm source resistance
VX xin mid 0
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

* summer mirror headroom monitors
* Each monitor copies the gate, source and drain voltages of one mirror device from the array's nets,
* so its VDS - VDSsat can be read by name whether the array is the schematic or the extracted layout.
* The copies drive only the monitors, which draw their current from their own supply.
EMS vms 0 vdd 0 1
EMG1 mg1 0 xc.xa.lp 0 1
EMG2 mg2 0 xc.vbc 0 1
EMX1 mx1 0 xc.xa.x1 0 1
EMX2 mx2 0 xc.xa.x2 0 1
EMLP mlp 0 xc.xa.lp 0 1
EMSN msn 0 xc.sumn 0 1
XMM3 mx1 mg1 vms vms sg13_hv_pmos w=60u l=2u ng=6
XMM4 mlp mg2 mx1 vms sg13_hv_pmos w=80u l=1u ng=8
XMM5 mx2 mg1 vms vms sg13_hv_pmos w=60u l=2u ng=6
XMM6 msn mg2 mx2 vms sg13_hv_pmos w=80u l=1u ng=8

XC vdd 0 vref ibias vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vw0 vw1 vw2 vw3 vw4 vw5 vw6 vw7 en enb clamp clampb hold holdb sumf sumf sum sn sn sp sp actp actn core

.control
set wr_singlescale
set wr_vecnames
save all @n.xmm3.nsg13_hv_pmos[vds] @n.xmm3.nsg13_hv_pmos[vdss] @n.xmm4.nsg13_hv_pmos[vds] @n.xmm4.nsg13_hv_pmos[vdss]
save @n.xmm5.nsg13_hv_pmos[vds] @n.xmm5.nsg13_hv_pmos[vdss] @n.xmm6.nsg13_hv_pmos[vds] @n.xmm6.nsg13_hv_pmos[vdss]
dc VX -0.1 0.1 0.025 VW -0.4 0.4 0.1
let x = v(vin0) - v(vref)
let w = v(vw0) - v(vref)
let out = v(sum) - v(vref)
let dp = v(xc.xa.dp)
let dn = v(xc.xa.dn)
let m3 = abs(@n.xmm3.nsg13_hv_pmos[vds]) - abs(@n.xmm3.nsg13_hv_pmos[vdss])
let m4 = abs(@n.xmm4.nsg13_hv_pmos[vds]) - abs(@n.xmm4.nsg13_hv_pmos[vdss])
let m5 = abs(@n.xmm5.nsg13_hv_pmos[vds]) - abs(@n.xmm5.nsg13_hv_pmos[vdss])
let m6 = abs(@n.xmm6.nsg13_hv_pmos[vds]) - abs(@n.xmm6.nsg13_hv_pmos[vdss])
wrdata grid.txt x w out dp dn m3 m4 m5 m6
.endc
