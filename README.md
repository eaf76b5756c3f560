# biaxon

biaxon is one analog multiply-accumulate column on IHP SG13G2 for an always-on wearable classifier.
Eight four-quadrant OTANNO synapses multiply their inputs by their weights in current mode, the
products add on one wire, a transimpedance amplifier turns the sum into a voltage around VREF, and a
differential pair gives the tanh neuron. Between sensor frames the column powers down, and a small
sequencer on the 1.2 V standard cells wakes it in five clock cycles. All analog blocks are hand-written
SPICE on sg13_hv devices at 3.3 V.

```
VIN0..7, VW0..7 --> synarray: 8 x (wconv + mult), bus cascodes, summer --SUMN--> sumamp (Rf) --> SUM --> act --> ACTP/ACTN
                         ^ SN, SP                   ^ VBC, VBN2                      ^ clamp (SUM to VREF, SUMN to SUM)
                       wref <--------------------- bias <-- IBIAS (opened in power-down)
PD, CLK (1.2 V) --> seq --> lshift x2 --> EN/ENB, CLAMP/CLAMPB --> bias, wref, sumamp, clamp
                     +--> READY (1.2 V)
```

With x = VIN - VREF and w = VW - VREF, the column gives SUM - VREF = k sum(w x) with k > 0. Each weight
converter makes I1 = beta/2 (w + V0)^2 above VREF and I2 = beta/2 (V0 - w)^2 below it, and these
currents tail two cross-coupled NMOS pairs. Because a pair's output goes as the square root of its
tail, the synapse output is linear in w and in x. The thresholds of the converters are referred to
VREF by the replica followers in wref, so nothing depends on VT. The standing current at zero weight
(62 nA a converter, V0 near 0.1 V) was chosen for linearity (doc/notes/standing-current.rst).

## Results

Every analog block is drawn by its own KLayout script from the kit's PCells and signed off on its
own: the kit's DRC, LVS against its schematic, extraction, and its row simulated with the block
extracted inside the schematic column. Every bench of the column (mismatch samples, wake-ups and PD
phases included) simulates all of them extracted (capacitance only), with the sequencer as its
synthesised standard-cell netlist and estimated wire loads between the blocks. Every row, with its
figure at each corner, its limit and its source, is in doc/datasheet.rst, together with the ports,
operating conditions, wake-up sequence, model parameters, layout and plots.

The figures below are from the `.ci/run` of commit c509d53 on a clean clone, which took 28.7
minutes on 8 cores (the column's spec check 1,580 s on six of them, the blocks beside it on two). In
that run `signoff run` ended SIGNOFF PASS on all eight configurations in signoff/. The margin to
CI's 30-minute budget is small (doc/notes/ci-time.rst).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Multiplication error, 9 x 9 grid | 8 % FS (stretch 4) | 2.39 | 2.50 | 2.64 | extracted column |
| Mismatch, 30 samples at 2.7 V and -20 C | 29 of 30 within 10 % FS | 30 of 30 | | | extracted column |
| Eight synapses against eight times one | 3 % | 0.15 | | | extracted column |
| Whole column, mixed and one-sign vectors | 8 % FS | 0.84 | 4.87 | 2.67 | extracted column |
| READY after PD | 4.5 to 5.5 periods | 4.75 | 4.75 | 4.75 | extracted column |
| Output settling at READY, worst of the wake-ups and seven PD phases | 1 % | 0.37 | 0.29 | 0.53 | extracted column |
| Reference pull from PD to READY | 1 mV | 0.76 | 0.72 | 0.79 | extracted column |
| Reversals of SUM and the activation beyond the input range | 0 | 0, 0 | 0, 0 | 0, 0 | extracted column |
| Active 3.3 V current | 400 uA (stretch 150) | 221 | | | extracted column |
| Power-down current at 85 C | 200 nA | 0.44 | | | extracted column |
| Summing amplifier phase margin | 55 deg | 84.9 | 87.5 | 81.8 | extracted column |
| Replica loop phase margin | 55 deg | 66.8 | 68.0 | 65.7 | extracted column |
| Model against transistors, grid residuals | 1.5 % FS | 0.58 | 0.73 | 0.51 | model |
| Sequencer bench failures, unknowns after reset | 0, 0 | 0, 0 | | | RTL |
| Sequencer setup and hold slack, slow and fast | 0 ns | 599.4, 0.101 | | | routed layout |
| Sequencer routing and DRC violations | 0 | 0 | | | routed layout |

Each drawn block, with its row held on the block alone (that block extracted, the rest of the
column as schematics) and its size. All seven also meet the project's LU.b tie-distance and
wide-metal spacing rows, and the array its wiring-balance rows (DP against DN 0.29 %, worst TA
against TB 2.55 %, both within 3 %).

| Block | Row on the block alone | Limit | tt | ss_cold | ff_hot | Size | Area |
|---|---|---|---|---|---|---|---|
| synarray | Multiplication error | 8 % FS | 2.23 | 2.36 | 2.48 | 394.5 x 22.7 um | 8,959 um2 (1,120 a synapse) |
| sumamp | Summing loop phase margin | 55 deg | 85.4 | 88.0 | 82.2 | 68.4 x 111.7 um | 7,639 um2 |
| act | Loop phase margin with the activation's load | 55 deg | 87.6 | 90.1 | 84.7 | 33.8 x 77.8 um | 2,633 um2 |
| clamp | Output settled at READY | 1 % | 0.22 | 0.16 | 0.34 | 29.6 x 19.5 um | 577 um2 |
| wref | Replica loop phase margin | 55 deg | 69.5 | 70.6 | 68.6 | 106.1 x 49.6 um | 5,266 um2 |
| bias | Multiplication error | 8 % FS | 2.27 | 2.38 | 2.52 | 58.5 x 116.2 um | 6,790 um2 |
| lshift | READY after PD | 4.5 to 5.5 periods | 4.75 | 4.75 | 4.75 | 18.6 x 35.6 um | 662 um2 |

The analog blocks of one column take 33,850 um2 with its three level shifters, before the wiring
between them. The stretch row of 150 uA of active current is missed (printed, gating nothing).
Beyond the three locked corners, the sign gain ratio misses its project row at the sf_cold and
fs_hot crossings, and the phases bench stopped at the sf_cold crossing on a Newton failure inside
the sequencer's flip-flops; neither was rerun on the extracted column. signoff/pending lists them,
one signoff behaviour the benches work around (a probe renamed through a net named like a cell,
doc/notes/probe-rename.rst), and the layer's rows that are not met or not run and its parts that
are not built yet (see Layer).

## Layer

The layer puts a second column beside the first, on the same eight inputs and the same bias, so the
IP becomes an eight-input layer of two neurons. Each column keeps its own replicas (wref), synapse
array, summing amplifier, clamp and activation, and biasb gives the second column its own amplifier
and activation currents and precharge levels. One sequencer wakes both. The weights come either from
the sixteen VW pins (analog/layer.spice) or from the layer's own storage (analog/stored.spice), chosen
per column when the IP is assembled, never by a switch in series with a stored weight.

```
VIN0..7 ------------------+------------------------------+
                          v                              v
VWA0..7 or cells 0..7 --> column A (wref, synarray,      column B (wref, synarray,  <-- VWB0..7 or cells 8..15
                          sumamp, clamp, act)            sumamp, clamp, act)
                          |  SUMA, ACTPA/ACTNA           |  SUMB, ACTPB/ACTNB
IBIAS --> bias (shared NB, PB, VBN2, VBC) --> biasb (column B's currents and precharge)
PD, CLK --> seq --> lshift x7 --> EN, CLAMP, HOLD of both columns
WE, WADDR, WDATA --> wctl (16 x 7-bit latches, refresh) --> RDATA, READY
                       | D[6:0] --> lshift x7 --> wdac (126-segment rppd string, 7-level tree) --> TAP
                       | WS[15:0] --> lshift x16 --> wcell x16 (write gate, 0.5 pF)  <-- WL <-- wbuf <-- TAP
```

A stored weight is a two's complement code from -63 to +63, written through the port and kept in a
register file of latches on the 1.2 V rail. Once the layer is awake, a refresh pointer steps through
the sixteen cells, one a clock period. The DAC code of a cell and its write strobe both change at a
falling clock edge, and the strobe holds the cell's write gate on for the low half that follows, so
the cell follows the write line while the tree and buffer settle it from the previous cell's code.
Each refresh therefore disturbs SUM, and the stored mode's weighted sums fail their 8 % FS row during
a refresh at ss_cold. A write reaches its cell at that cell's next refresh. The cell's weight is
w = code x LSB with an LSB of 5.77 mV at tt, which follows rppd, so the top code reaches 400 mV at
the wcs corner, and full scale of the stored mode is the output at the top code.

READY of the stored mode is the sequencer's READY and a valid flag. Reset, any write, a sleep longer
than 128 clock periods (the hold time from the leakage budget, doc/notes/hold-time.rst) and a
refresh cut short by PD clear the flag, and one complete pass of sixteen refreshes sets it. So after
power-up, a write or a long sleep, READY rises at the end of the first complete pass (about 19
periods after PD falls), and after a short sleep at the fifth rising edge as in the column. During a
write READY falls at the edge that samples WE and rises again one pass later.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS, VDDL | supply | | As the column |
| VREF, IBIAS | input | 3.3 V | As the column, shared by both columns |
| VIN0..7 | input | 3.3 V | Shared inputs, VREF +- 100 mV |
| VWA0..7, VWB0..7 | input | 3.3 V | External weights of columns A and B (analog/layer.spice only) |
| CLK, PD | input | 1.2 V | As the column; CLK must run in power-down, where it times the sleep |
| RST | input | 1.2 V | Asynchronous reset, high: every code to 0, valid cleared (stored mode) |
| WE | input | 1.2 V | Write enable, sampled with WADDR and WDATA on a rising CLK edge |
| WADDR[3:0] | input | 1.2 V | Cell address: 0 to 7 are column A's synapses, 8 to 15 column B's |
| WDATA[6:0] | input | 1.2 V | Code, two's complement, -63 to +63; -64 is stored as -63 |
| RDATA[6:0] | output | 1.2 V | Code at the WADDR of a rising edge, from that edge to the next |
| READY | output | 1.2 V | Sequencer's READY, and in the stored mode also a complete refresh pass |
| SUMA, SUMB | output | 3.3 V | Weighted sums of columns A and B, held at VREF in power-down. They are not buffered: each leaves its op-amp through the hold gate (about 20 kohm), and every figure here holds with SUMA and SUMB unloaded. A load of a few picofarads fails the settling row at READY at ss_cold |
| ACTPA, ACTNA, ACTPB, ACTNB | output | 3.3 V | tanh of SUMA - VREF and SUMB - VREF, differential, from the activations' load resistors; every figure holds with them unloaded |

The layer's figures below are from `signoff sim signoff/layer.toml BENCH` runs on the benches and
circuits committed here (every block a schematic, the weight controller as its synthesised netlist),
except the two layermac corners, which come from the layer's first clean-clone CI run (commit
d715f9e). The stored mode's pattern, mac and wake-up rows have had no complete run yet (see below),
and the mac rows fail during a refresh, as above. signoff/pending lists every row that is not met or
not run in CI.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Both columns, mixed and one-sign vectors (layer_mac_tt, layer_mac_corners) | 8 % FS | 0.46 | 4.49 | 3.37 | layermac |
| Column B during column A's weight step (crosstalk_step, the project's own) | 2 % FS | 0.083 | 0.071 | 0.114 | crosstalk |
| Column B after the step (crosstalk_settled, the project's own) | 1 % FS | 0.021 | 0.004 | 0.045 | crosstalk |
| Weight buffer phase margin, least of six loads and levels (wbuf_phase_margin) | 55 deg | 66.5 | 72.1 | 60.4 | wbufloop |
| Leakage of a parked cell (cell_leakage, the project's own) | 3.5 pA | | | 1.09 | leakage |
| Power-down current at 85 C, layer with storage (stored_pd_current) | 200 nA | 1.77 | | | storedsupply |
| Logic rail in power-down at 85 C, clock running (reported) | | 2,015 nA | | | storedsupply |
| DAC LSB, end codes, INL | 5.77 mV | 5.77, +363.6 / -363.2 mV, 0.07 LSB | | | dac |
| Weight controller bench failures, unknowns after reset | 0, 0 | 0, 0 | | | wctlbench |
| Weight controller setup and hold slack, slow and fast, 5 % derate | 0 ns | 0.000, 0.105 | | | wctlflow |
| Weight controller routing violations | 0 | 0 | | | wctlflow |

The setup slack of 0.000 ns is the latch timing of the register file: the write data arrives as a
word's latch opens, and the timer reports the borrowed time as zero slack. The storedsupply figures
were taken before the weight controller's last change (doc/notes/wctl-write-hold.rst), which does
not touch the 3.3 V rail.

The first CI run of the stored benches stopped on "timestep too small" at a write-port edge in the
pattern and storedmac runs at tt (and in the pattern run at ss_cold), and the pattern run at ff_hot
reached its 90-minute bound. The write-port edges now carry a corner every 0.1 ns, as the clock's
do, which cured the same failure on the clock, but no run has confirmed it yet. The three stored
benches run outside CI (`make stored`).

Without the stored benches, CI ran in 1,792 s (its run of commit d49cd1a). With them it would be far
over the project's 30-minute aim: a stored bench costs about a minute of CPU a simulated
microsecond, because the weight controller's 6,062 transistors are simulated at every step
(doc/notes/layer-simulation-time.rst).


## Files

| Path | Contents |
|---|---|
| analog/ | One SPICE subcircuit a block; core.spice and column.spice are the column's parents, layer.spice (two columns) and stored.spice (the layer with its weight storage) the layer's |
| rtl/ | seq.sv and wctl.sv, their synthesis scripts and make fragment |
| tb/ | The self-checking Icarus testbenches of the sequencer and the weight controller, and their runners |
| flow/ | The OpenROAD flow script of both logic blocks (run_flow.sh), their configurations, constraints and the timing script |
| benches/ | ngspice decks of every row, the shared harnesses (common.inc, logic.inc, cells.inc), the grid stimulus (grid.inc) and the stored benches' write-port stimulus (*_writes.inc, generated by tools/writes.py) |
| model/ | The synapse model (synapse.py), the model bench (bench.py, decks/) and the long sweeps (sweep.py) |
| layout/ | One KLayout script a drawn block, the shared drawing helpers (draw.py, stack.py), the picture script and the LU.b and wide-metal spacing check |
| tools/ | The grid fit, the settling, fold-back, wiring-balance and pattern measurements, the write-port stimulus generator, the step bound of the flow and the netlist writer of the logic blocks |
| tests/ | pytest tests, cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The locked limits, the configurations of the column (biaxon), the layer (layer) and each drawn block, and the pending list |
| doc/ | Datasheet, its plots and generated tables, design review, model sweeps and design notes |

## Use

The project needs `signoff`, the machine's sign-off command, as a tool: it runs every bench at every
corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice
with the IHP kit under PDK_ROOT, Yosys with read_slang, Icarus Verilog, the OpenROAD flow scripts
under FLOW_HOME, KLayout with the kit's PCells, and Python 3 with numpy, scipy, pytest and the
klayout module (matplotlib for the plots).

Run the whole column at the typical corner and print its figures:

    make typical

Run the tests and the sign-off of every configuration in signoff/ (the test command of CI):

    make test

`make signoff` runs the column (biaxon) on all cores but three and the layer (layer) on two,
beside the drawn blocks one after another on one more core, and prints the column's and the layer's output last
(CORES, COLUMN_CORES, LAYER_CORES and BLOCK_CORES set the split). The layout steps of the drawn blocks have their own targets: `make layout`
(build/gds/BLOCK.gds for each script in layout/), `make drc`, `make lvs`, `make pex`, `make rules`
and `make picture`. The sequencer has `make seqbench` and
`make seqflow`, the weight controller `make wctlbench` and `make wctlflow`, and `make stimulus`
writes the stored benches' write-port stimulus again. `make stored` runs the stored-mode pattern,
mac and wake-up benches at the three corners, outside CI, because each takes more than an hour a
corner. `make model` runs the model bench alone at the three corners (into build/model), and
`make sweep` runs the long sweeps on the fitted model of a run (`MODEL_RUN=build/model`, by default
the last sign-off run) and writes doc/model_sweep.rst. `make plots` writes the datasheet's plots and
tables from the last sign-off runs. `make crossings` runs every bench at the eight crossings of
benches/crossings.toml, outside CI.

The generated logic netlists go to build/seq/seq.spice and build/wctl/wctl.spice and the GDS to
build/gds/; none is committed. The PNGs in doc/, doc/datasheet_table.rst and doc/datasheet_model.rst are generated by
doc/plots.py, and doc/model_sweep.rst by model/sweep.py.
