biaxon datasheet
================

biaxon is an analog multiply-accumulate column on IHP SG13G2 for an always-on wearable classifier.
Eight four-quadrant OTANNO synapses multiply their inputs by their weights in current mode on
sg13_hv devices at 3.3 V. The products add on two drain buses, a PMOS cascode mirror and a two-stage
op-amp with an rppd feedback resistor turn the net bus current into SUM around VREF, and a resistively
loaded NMOS pair gives the tanh neuron (ACTP, ACTN). A sequencer on the 1.2 V standard cells powers
the column down between sensor frames and wakes it in five clock cycles.

Function
--------

With x = VIN - VREF and w = VW - VREF on each synapse,

    SUM - VREF = k sum(w x),  k > 0,

in all four quadrants. Full scale (FS) is the mean of \|SUM - VREF\| at \|x\| = 100 mV and
\|w\| = 400 mV on all eight synapses, 0.471 V at the typical corner (transistor grid of the model bench, CI run of
commit 5ee4e3b). Each weight converter gives
I1 only above VREF and I2 only below it, and these currents tail two cross-coupled pairs whose outputs
go as the square root of their tails, so the product is linear in both w and x.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDD, VSS
     - supply
     - 3.3 V
     - Analog supply
   * - VDDL
     - supply
     - 1.2 V
     - Logic rail of the sequencer and the level shifters
   * - VREF
     - input
     - 3.3 V
     - VDD/2 from the system, gate loads only
   * - IBIAS
     - input
     - 3.3 V
     - 10 uA sunk into the column, opened in power-down
   * - VIN0..7
     - input
     - 3.3 V
     - Synapse inputs, VREF +- 100 mV
   * - VW0..7
     - input
     - 3.3 V
     - Synapse weights, VREF +- 400 mV
   * - CLK
     - input
     - 1.2 V
     - 1 MHz
   * - PD
     - input
     - 1.2 V
     - High for power-down, asynchronous. Must be held high until both rails are valid, because the sequencer has no power-on reset
   * - READY
     - output
     - 1.2 V
     - Rises at the fifth rising clock edge after PD falls, when SUM is valid
   * - SUM
     - output
     - 3.3 V
     - Weighted sum, held at VREF in power-down
   * - ACTP, ACTN
     - output
     - 3.3 V
     - tanh of SUM - VREF, differential

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Quantity
     - Least
     - Greatest
     - Note
   * - VDD
     - 2.7 V
     - 3.6 V
     -
   * - VDDL
     - 1.08 V
     - 1.32 V
     -
   * - Temperature
     - -20 C
     - 85 C
     -
   * - CLK
     -
     - 1 MHz
     - READY comes 4.0 to 5.0 periods after PD falls, by its phase in the period

Every figure below is judged at three corners. The column benches simulate the extracted synapse
array (capacitance only) with the other blocks as schematics with estimated wire loads, and the
sequencer netlist synthesised from the RTL.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
     - VDDL
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
     - 1.2 V
   * - ss_cold
     - slow
     - 2.7 V
     - -20 C
     - worst case
     - 1.08 V
   * - ff_hot
     - fast
     - 3.6 V
     - 85 C
     - best case
     - 1.32 V

Characteristics
---------------

The table is generated from the sign-off runs of both configurations, `signoff run
signoff/biaxon.toml` and `signoff run signoff/synarray.toml`, by doc/plots.py. The runs are named
at the end of this page. The Source column says where each figure comes from: the extracted array
(with schematic blocks around it), the Python model, the RTL under Icarus, or the drawn or routed
layout. The mismatch row runs 30 fixed-seed samples at typical process, 2.7 V and -20 C. A stretch
row is printed and gates nothing.

.. include:: datasheet_table.rst

The 9 x 9 grid and its residual at the typical corner:

.. image:: plot_grid.png

The residuals have an odd shape in x, because each pair compresses at large inputs, and the pairs
with small tails compress most. The mismatch error of the 30 samples, zero-weight offset included:

.. image:: plot_mismatch.png

Wake-up
-------

PD high clears the sequencer asynchronously. EN falls, so the bias opens IBIAS and parks its rails,
wref switches the replica gates off and pulls SN and SP to the rails, every floating node of the
array, the op-amp and the activation is parked, and SUM, the op-amp's node SUMF and SUMN sit at VREF.
READY is low.

.. list-table::
   :header-rows: 1
   :widths: 75 25

   * - Event
     - Time from PD falling
   * - EN rises through its level shifter, the op-amp starts as a follower at VREF on its own node SUMF, the converter mirror gates are held at their standing level
     - immediately
   * - Two flip-flops synchronise PD
     - edges 1 and 2
   * - Rf short and SUM to VREF gate open, mirror gates released
     - edge 3
   * - SUMF is connected to SUM
     - edge 4
   * - READY rises
     - edge 5

READY comes 4.0 to 5.0 periods after PD, depending on PD's phase in the clock period. The locked row
times it with PD a quarter period after an edge (4.75 periods), and the phases bench judges settling
at seven phases. SUM floats at VREF for the period between edges 3 and 4, so neither the op-amp's
start-up nor the release of the summing node reaches it (doc/notes/output-hold.rst).

.. image:: plot_wakeup.png

Summing amplifier
-----------------

The loop gain of the summing amplifier, loaded by the activation stage, at the three corners:

.. image:: plot_loop.png

Model
-----

model/synapse.py describes each synapse by its equations. A converter branch gives

    I = beta/2 v^2 / (1 + theta v),  v = 2 nUT ln(1 + exp((w + V0 - dVT) / 2 nUT)),

for the NMOS branch (I1) and with -w for the PMOS branch (I2), each with its own beta, dVT, theta and
nUT. The smoothed overdrive is the plain overdrive in strong inversion and follows the exponential
tail below threshold, which matters because the standing current (60 nA at tt, V0 = 0.1 V) sits in
moderate inversion (doc/notes/model-converter-knee.rst). A tail mirror copies each branch with its
own ratio, less the 2 nA gate bleed. A pair with tail I and input x gives

    dI = betap x sqrt(4 I / betap - x^2) / 2,

up to full steering, with its own input offset. In the converter sweeps of the CI run of commit 5ee4e3b
the tails run from 0.24 uA at zero weight to 5.2 uA at full scale (tt), from weak into strong inversion, so betap is fitted at 24 tail levels from 10 nA
to 10 uA and interpolated in log(I). The summer's gains from DP and DN and the feedback resistor Rf
come from sweeps of their own blocks.

The `model` bench fits all of this at each corner from block sweeps that it runs itself (converter
and tails against w, pair against x at each tail level, summer against both bus currents, Rf), then
runs the 9 x 9 grid on the extracted array and compares the two grids' residuals. The output noise
density comes from a .noise run of the column core at full-scale weights. It is read at the op-amp's
output, because the closed hold switch between it and SUM can give the kit's switch model negative
thermal noise. ngspice has no periodic noise analysis, so the density is an estimate for a clocked
column. The same run checks that the kit's rppd makes thermal noise (4kTR within a few percent at
1 MHz).

.. include:: datasheet_model.rst

.. image:: plot_model.png

Long sweeps run on the model alone (`make sweep`), and their results are recorded in
doc/model_sweep.rst.

Sequencer
---------

rtl/seq.sv has five flip-flops with an asynchronous clear. Its testbench (tb/seq_tb.sv, Icarus)
drives 380 PD pulses from a fixed seed: PD falling at 40 phases of the clock, pulses shorter than a
period and random pulses. It compares every output with a reference model 1 ns before every clock
edge and times every PD-to-READY interval in rising edges. The flow script (flow/seq_flow.sh) takes
the RTL through the kit's stock OpenROAD flow with the slow and fast Liberty corners and a 5% derate
at 1 MHz. Hold at the fast corner is the check that judges. Both give the sequencer rows of the table
above.

Layout
------

The synapse array is drawn by layout/synarray.py from the kit's PCells, eight slices in a row with
common-centroid pairs and interdigitated mirrors.

.. image:: synarray_layout.png

Open items
----------

signoff/pending lists what is not met. The three locked corners meet every binding row. Beyond them,
the sign gain ratio misses its project row at two crossings (sf_cold and fs_hot), after three recorded
attempts (doc/notes/sign-gain.rst), and the phases bench doesn't run through at the sf_cold crossing,
where ngspice's Newton iteration diverges inside two sequencer flip-flops at a clock edge
(doc/notes/reference-timestep.rst).

Runs
----

The characteristics table, the model table and every plot come from the `.ci/run` of commit 5ee4e3b
on a clean clone, where `signoff run signoff/biaxon.toml` and `signoff run signoff/synarray.toml`
both ended SIGNOFF PASS. doc/plots.py read that run's build/signoff folder (each plot names its data
file), and model/sweep.py read the model bench's parameter files of the same run for
doc/model_sweep.rst.
