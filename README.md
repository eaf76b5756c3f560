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
(capacitance only); the other blocks are schematics with estimated wire loads. The figures below are
from the `.ci/run` of commit 72c9be6 on a clean clone (`signoff run` of both configurations, reports in
build/signoff/biaxon and build/signoff/synarray). The mismatch samples run at 2.7 V
and -20 C on typical process. The crossings are in doc/notes/crossings.rst.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Multiplication error, 9 x 9 grid | 8 % FS (stretch 4) | 2.22 | 2.34 | 2.48 | linearity |
| Mismatch, 30 samples at 2.7 V and -20 C | 29 of 30 within 10 % FS | 30 of 30 | | | linearity |
| Eight synapses against eight times one | 3 % | 0.16 | | | summation |
| Whole column, mixed and one-sign vectors against the ideal | 8 % FS | 0.56 | 4.49 | 3.32 | mac |
| READY after PD, in clock periods | 4.5 to 5.5 | 4.75 | 4.75 | 4.75 | wakeup |
| Output settling at READY | 1 % | 0.30 | 0.22 | 0.46 | wakeup |
| Output settling at READY, seven PD phases | 1 % | 0.30 | 0.22 | 0.44 | phases |
| VREF pull while waking, 1 kohm and 2 nF reference | 1 mV | 0.79 | 0.75 | 0.82 | wakeup |
| SUM outside its band before READY | 25 mV | 4.8 | 3.8 | 6.2 | wakeup |
| Active 3.3 V current, worst weight sign | 400 uA (stretch 150) | 180.5 | | | supply |
| Power-down current at 85 C | 200 nA | 0.43 | | | supply |
| Logic-rail leakage at 85 C, clock stopped | reported | 20.3 nA | | | supply |
| Summing amplifier phase margin | 55 deg | 81.1 | 83.4 | 78.4 | loop |
| Replica follower phase margin | 55 deg | 66.8 | 68.1 | 65.7 | replica |
| Sign gain ratio, negative over positive weights | 0.97 to 1.03 | 0.994 | 1.026 | 0.976 | linearity |
| Summer mirror headroom | 100 mV | 131 | 139 | 120 | linearity |
| Activation swing asymmetry | 2 % | 0.62 | 1.18 | 0.48 | activation |
| Activation tail headroom | 0 mV | 367 | 89 | 530 | activation |

The drawn array measures 318.3 x 65.7 um (20,924 um2) and passes signoff's DRC and LVS and the
project's LU.b and wide-metal spacing check (`signoff run signoff/synarray.toml`, SIGNOFF PASS). Its
9 x 9 error through the summing amplifier is 2.22 % FS at tt, 2.34 at ss_cold and 2.48 at ff_hot. The active current includes the summer's 40 uA of
standing bus current (doc/notes/mirror-headroom.rst). The rows that are not met, or whose part is not
built, are all in signoff/pending. The whole CI run took 13 minutes on 8 cores.

## Ports

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | Analog supply, 2.7 to 3.6 V |
| VDDL | supply | 1.2 V | Logic rail, 1.08 to 1.32 V |
| VREF | input | 3.3 V | VDD/2 from the system, gate loads only |
| IBIAS | input | 3.3 V | 10 uA sunk into the column, opened in power-down |
| VIN0..7 | input | 3.3 V | VREF +- 100 mV |
| VW0..7 | input | 3.3 V | VREF +- 400 mV |
| CLK | input | 1.2 V | 1 MHz |
| PD | input | 1.2 V | High for power-down, asynchronous. It must be held high until both rails are valid, because the sequencer has no power-on reset; the first wake-up starts when it falls |
| READY | output | 1.2 V | High when SUM is valid, at the fifth rising clock edge after PD falls |
| SUM | output | 3.3 V | Weighted sum, held at VREF in power-down |
| ACTP, ACTN | output | 3.3 V | tanh of SUM - VREF, differential |

## Wake-up

PD high clears the sequencer asynchronously. EN falls, so bias opens IBIAS and parks its rails, wref
switches the replica gates off and pulls SN and SP to the rails, every floating node of the array, the
op-amp and the activation is parked, and SUM, the op-amp's node SUMF and SUMN sit at VREF. READY
is low.

| Event | Time from PD falling |
|---|---|
| EN rises through its level shifter, the op-amp starts as a follower at VREF on its own node SUMF, the converter mirror gates are held at their standing level | immediately |
| Two flip-flops synchronise PD | edges 1 and 2 |
| Rf short and SUM to VREF gate open, mirror gates released | edge 3 |
| SUMF is connected to SUM | edge 4 |
| READY rises | edge 5 |

READY comes 4.0 to 5.0 periods after PD, depending on PD's phase in the clock period. The locked row
times it with PD a quarter period after an edge (4.75 periods), and the phases bench judges settling
at seven phases. SUM floats at VREF for the period between edges 3 and 4, so neither the op-amp's
start-up nor the release of the summing node reaches it (doc/notes/output-hold.rst).

## Files

| Path | Contents |
|---|---|
| analog/ | One SPICE subcircuit a block; core.spice and column.spice are the parents |
| rtl/ | seq.sv, the synthesis script and its make fragment |
| benches/ | ngspice decks of every row |
| layout/ | The KLayout script of the array, its picture script and the LU.b and wide-metal spacing check |
| tools/ | The grid fit, the settling measurement and the netlist writer of the sequencer |
| tests/ | pytest tests of the tools, cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | The locked limits, the configurations of the column (biaxon) and the drawn array (synarray) and the pending list |
| doc/ | Design review and design notes |

## Use

The project needs `signoff`, the machine's sign-off command, as a tool: it runs every bench at every
corner and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. The project also needs ngspice
with the IHP kit under PDK_ROOT, Yosys with read_slang, KLayout with the kit's PCells, and Python 3
with numpy, pytest and the klayout module.

Run the whole column at the typical corner and print its figures:

    make typical

Run the tests and the sign-off of both configurations:

    make test

The flow steps of the array have their own targets: `make layout` (build/gds/synarray.gds),
`make drc`, `make lvs`, `make pex` and `make rules`. `make crossings` runs every bench at the eight
crossings of benches/crossings.toml, outside CI.

The generated sequencer netlist goes to build/seq/seq.spice and the GDS to build/gds/; neither is
committed. doc/synarray_layout.png is generated by layout/png.py.
