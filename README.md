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

The synapse array (synarray) is drawn, and every bench of the column simulates its extracted netlist
(capacitance only); the other blocks are schematics with estimated wire loads. Every row of the
specification, with its figure at each corner, its limit and its source, is in doc/datasheet.rst,
together with the ports, operating conditions, wake-up sequence, model parameters and plots. The
figures below are from the `.ci/run` of commit 5ee4e3b on a clean clone (14 minutes on 8 cores), in
which `signoff run` ended SIGNOFF PASS on both configurations.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Multiplication error, 9 x 9 grid | 8 % FS (stretch 4) | 2.22 | 2.34 | 2.48 | extracted array |
| Mismatch, 30 samples at 2.7 V and -20 C | 29 of 30 within 10 % FS | 30 of 30 | | | extracted array |
| Eight synapses against eight times one | 3 % | 0.16 | | | extracted array |
| Whole column, mixed and one-sign vectors | 8 % FS | 0.56 | 4.49 | 3.32 | extracted array |
| READY after PD | 4.5 to 5.5 periods | 4.75 | 4.75 | 4.75 | extracted array |
| Output settling at READY, worst of the wake-ups and seven PD phases | 1 % | 0.30 | 0.22 | 0.46 | extracted array |
| Active 3.3 V current | 400 uA (stretch 150) | 180.5 | | | extracted array |
| Power-down current at 85 C | 200 nA | 0.42 | | | extracted array |
| Summing amplifier phase margin | 55 deg | 81.1 | 83.4 | 78.4 | extracted array |
| Model against transistors, grid residuals | 1.5 % FS | 0.60 | 0.75 | 0.52 | model |
| Sequencer bench failures, unknowns after reset | 0, 0 | 0, 0 | | | RTL |
| Sequencer setup and hold slack, slow and fast | 0 ns | 599.4, 0.101 | | | routed layout |
| Sequencer routing and DRC violations | 0 | 0 | | | routed layout |

The stretch row of 150 uA of active current is missed (printed, gating nothing). The drawn array
measures 318.3 x 65.7 um (20,924 um2). doc/model_sweep.rst records 100,000 random weighted sums a
corner on the fitted model. Beyond the three locked corners, the sign gain ratio misses its project
row at the sf_cold and fs_hot crossings, and the phases bench stops at the sf_cold crossing on a
Newton failure inside the sequencer's flip-flops. Both are listed in signoff/pending with their
notes.

## Files

| Path | Contents |
|---|---|
| analog/ | One SPICE subcircuit a block; core.spice and column.spice are the parents |
| rtl/ | seq.sv, the synthesis script and its make fragment |
| tb/ | The sequencer's self-checking Icarus testbench and its runner |
| flow/ | The sequencer's OpenROAD flow script, its configuration, constraints and timing script |
| benches/ | ngspice decks of every row, the shared harness (common.inc) and grid stimulus (grid.inc) |
| model/ | The synapse model (synapse.py), the model bench (bench.py, decks/) and the long sweeps (sweep.py) |
| layout/ | One KLayout script a drawn block, the shared drawing helpers (draw.py, stack.py), the picture script and the LU.b and wide-metal spacing check |
| tools/ | The grid fit, the settling, fold-back and wiring-balance measurements, the step bound of the flow and the netlist writer of the sequencer |
| tests/ | pytest tests, cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The locked limits, the configuration of the column (biaxon) and one of each drawn block, and the pending list |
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

`make signoff` runs the column (biaxon) on all cores but two, beside the drawn blocks one after
another on the other two, and prints the column's output last (CORES, COLUMN_CORES and BLOCK_CORES
set the split). The layout steps of the drawn blocks have their own targets: `make layout`
(build/gds/BLOCK.gds for each script in layout/), `make drc`, `make lvs`, `make pex`, `make rules`
and `make picture`. The sequencer has `make seqbench` and
`make seqflow`. `make model` runs the model bench alone at the three corners (into build/model), and
`make sweep` runs the long sweeps on the fitted model of a run (`MODEL_RUN=build/model`, by default
the last sign-off run) and writes doc/model_sweep.rst. `make plots` writes the datasheet's plots and
tables from the last sign-off runs. `make crossings` runs every bench at the eight crossings of
benches/crossings.toml, outside CI.

The generated sequencer netlist goes to build/seq/seq.spice and the GDS to build/gds/; neither is
committed. The PNGs in doc/, doc/datasheet_table.rst and doc/datasheet_model.rst are generated by
doc/plots.py, and doc/model_sweep.rst by model/sweep.py.
