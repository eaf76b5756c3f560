* biaxon linearity: 9 x 9 grid of x and w, all eight synapses equal, core with the loop closed
.include ../analog/core.spice
.include common.inc
.include grid.inc

* The first point of each w row follows a jump from the end of the last row, which can need more
* than the default 50 Newton iterations. The gmin-stepping fallback has settled on a wrong point there.
.option itl2=200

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
