* biaxon activation: swings of both signs and tail headroom, SUM swept through 1 kohm
.include ../analog/bias.spice
.include ../analog/act.spice
.include common.inc

* enabled
VEN en 0 {vdd}
VENB enb 0 0

* SUM around the system's VREF, from a 1 kohm source
VS sums mid 0
RS sums sum 1k

XB vdd 0 ibias en enb vref nb pb vbn2 vbc ioa itail vpre vprep bias
XT vdd 0 sum vref actp actn itail act

* the op-amp's reference diode on IOA
XMREF ioa ioa vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* tail monitor
* A copy of the tail device XM8 driven by the bias block's own node voltages, so its VDSsat reads
* the same whether bias is the schematic or the extracted layout. It draws from its own sources.
EMD md 0 itail 0 1
EMG mg 0 nb 0 1
XMM8 md mg 0 0 sg13_hv_nmos w=20u l=8u ng=2

.control
save v(actp) v(actn) v(itail) @n.xmm8.nsg13_hv_nmos[vds] @n.xmm8.nsg13_hv_nmos[vdss]
dc VS -0.6 0.6 0.01
let act = v(actp) - v(actn)

* saturated swings at SUM - VREF = +-0.5 V, the column's full scale
meas dc act_pos find act at=0.5
meas dc act_neg find act at=-0.5
let asymmetry = 100 * abs(act_pos + act_neg) / ((act_pos - act_neg) / 2)
echo "asymmetry_pct = $&asymmetry"

* tail VDS above VDSsat over the tanh's working range
let margin = 1000 * (@n.xmm8.nsg13_hv_nmos[vds] - @n.xmm8.nsg13_hv_nmos[vdss])
meas dc tail_margin_mv min margin from=-0.3 to=0.3
.endc
