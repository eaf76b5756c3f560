Design review
=============

The plan of the column was reviewed by reading and hand arithmetic before any circuit was drawn, and a
second reading of the plan and specification followed. Each finding below was worked as a concrete case
against the plan. The table gives the fix that went into the design and the bench that now covers it.
No limit of the specification was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ff_hot, weights at zero. A plain flipped voltage follower puts the replica in triode when VREF is high and the shunt lightly loaded, so SN moves with the summed converter current.
     - serious
     - An NMOS (PMOS) source follower between the replica drain and the shunt gate lifts the replica drain. The replica drain margin is printed.
     - replica bench (drain_margin_mv, pm_deg) at every corner; mac at every corner
   * - R2
     - tt, full-scale weights. Without bus cascodes DP sits near VDD - VSG and DN at VREF, so the pairs see 0.8 V of drain difference and DIBL gives an even error that the fit cannot remove.
     - serious
     - One NMOS cascode on each bus, gates at VBN2, which bias makes from VREF with a VT-free step.
     - linearity bench (bus_delta_mv, error_pct) at every corner
   * - R3
     - 85 C, PD high. Pulling SN to VDD with the replica gate still at VREF lets the replica conduct tens of uA.
     - serious
     - In power-down the replica gates go to VSS and VDD through their own switches, the follower and shunt gates are parked, then SN and SP are pulled to the rails.
     - supply bench, pd_current at 85 C
   * - R4
     - Any corner, PD high. The external IBIAS keeps flowing from the 3.3 V rail into the parked bias diode.
     - serious
     - A series hv switch opens IBIAS in power-down. The benches feed IBIAS from a PMOS mirror whose output device is on VDD.
     - supply bench, pd_current
   * - R5
     - ss_cold, full-scale weights. An op-amp enabled against a clamped SUM saturates and drives its output current into VREF.
     - serious
     - A second clamp gate shorts Rf while clamped, so the op-amp is a follower at VREF. The clamp opens at edge 3 and READY rises at edge 5.
     - wakeup bench with a 1 kohm, 2 nF reference, both weight signs (settle_error_pct, vref_shift_mv)
   * - R6
     - ss_cold, weights at +400 mV. A replica follower at 0.125 uA is in weak inversion with about 16 degrees of margin.
     - serious
     - Each replica is 16 converter copies at 1 uA, compensated by a 0.49 pF MIM capacitor on the replica drain.
     - replica bench at zero and both full-scale signs (pm_deg); wakeup with both signs
   * - R7
     - ss_cold, 1.08 V logic. A level shifter sized at tt does not flip, EN never rises and READY still rises.
     - serious
     - Pull-downs 20u/1u against 0.5u/4u loads (W/L ratio 160). The shifter alone flipped down to a 0.75 V input at ss_cold in a scratch deck.
     - wakeup and mac benches at ss_cold with the 1.08 V rail
   * - R8
     - The plan's linearity estimate rested on one model. A square-law estimate gives 4.7 to 8.4 % FS for 40 to 60 mV of standing overdrive.
     - serious
     - No model figure is claimed. The standing current was chosen by a sweep on transistors (see the note on the standing current).
     - linearity bench at every corner (mult_error)
   * - R9
     - ss_cold. The converter current grows as beta (w + V0)^2, so SUM swings 0.77 V and a 20 uA output stage clips.
     - serious
     - The output stage carries 35 uA, and the pair tails were checked at ss_cold.
     - linearity at ss_cold (mult_error), loop at ss_cold
   * - R10
     - tt, weights at +400 mV. The I1 path carried the tail current three times.
     - minor
     - Converter branches run at a quarter of the tail and the tail mirror is 1:4.
     - supply bench with both weight signs (active_current)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Wake at ss_cold with full-scale vectors. With the SUM to VREF gate closed until edge 3, the array current flows into VREF, and a decoupled reference is still off at READY.
     - serious
     - The SUM to VREF gate is driven by EN and opens as soon as the column is enabled. Only the SUMN to SUM gate stays closed until edge 3.
     - wakeup bench with a 1 kohm, 2 nF reference (vref_shift, a row of the project's own)
   * - S2
     - Small weights after a long sleep. At w = -50 mV one converter branch carries a few nA and may still be charging its mirror nodes at READY.
     - serious
     - The standing current of 62 nA a converter, chosen for linearity, also keeps both branches awake at small weights.
     - wakeup bench, episodes at zero, +50 mV and -50 mV after 10 us of sleep (ready_settled)
   * - S3
     - The multiplication error on extracted transistors had no row, so a schematic pass could hide an extracted miss.
     - serious
     - The extracted 9 x 9 grid at every corner is the row of the drawn array, and the model is compared with that grid.
     - not built yet, listed in signoff/pending
   * - S4
     - Both rails rise with PD low. Nothing clears the sequencer, so READY may start high.
     - serious
     - PD must be held high until both rails are valid (port table of the README); the first wake-up starts when it falls.
     - port rule; no power-up bench yet

Review of the first transistor cut
----------------------------------

The landed column was read again as at a design review, and every bench was run at the crossings of
process, supply, temperature and passives. The second part of the table covers the plan of the
layout, wake-up and logic work. Runs named "sign-off" are `signoff run signoff/biaxon.toml` (figures
in the README); crossings are `make crossings` (doc/notes/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - PD falling late in a clock period. READY comes 4.0 periods after PD, and the clamp is open for only 2.0 periods, but settling was judged at two phases only.
     - serious for coverage
     - READY stays on the fifth rising edge. Settling is judged at seven PD phases, within 20 ns before and after an edge among them.
     - phases bench (phase_settled, a row of the project's own), sign-off
   * - D2
     - Power-down at ss_cold. Buses, tails, mirror gates and the op-amp tail were held by leakage only, and the operating point needed rshunt.
     - serious
     - Every such node is parked through a switch (doc/notes/power-down-operating-point.rst), with the op-amp tail to VSS and the activation tail to VDD. rshunt is gone from the options. A branch cut off by a full-scale weight gets a 2 nA gate bleed, so enabled operating points converge too.
     - supply and wakeup at every corner from the parked state, sign-off
   * - D3
     - ss_cold, x = +100 mV, w = -400 mV. The summer mirror had -10 mV of headroom, and its cascode -12 mV at ff_hot.
     - serious
     - 20 uA standing current on each bus, wider cascodes, VBC from a diode and an rppd drop (doc/notes/mirror-headroom.rst).
     - linearity (mirror_headroom, a row of the project's own), sign-off and crossings
   * - D4
     - SUM below VREF at ss_cold. The activation tail left saturation and the negative swing was 4% short.
     - minor
     - Longer activation tail device (doc/notes/activation-tail.rst).
     - activation bench (activation_asymmetry, activation_tail_margin), sign-off
   * - D5
     - Every wake-up. SUM jumped about 1 V above VREF within 0.1 us of PD falling.
     - minor
     - SUM is held at VREF behind a series gate until edge 4, while the op-amp starts and settles on its own node (doc/notes/output-hold.rst).
     - wakeup (sum_excursion, a row of the project's own), sign-off
   * - D6
     - ss, 2.7 V, 85 C wakeup and ss, 3.6 V, -20 C mac stopped with "timestep too small" on VREF at a clock edge.
     - serious for verification
     - 1 ohm in series with the bench's 2 nF reference capacitor (doc/notes/reference-timestep.rst). No time step limit.
     - wakeup and mac at the crossings
   * - D7
     - ss_cold and sf_cold, all weights at -400 mV. The gains of the two weight signs follow two different betas.
     - serious
     - PMOS converter width centred over the corners, after two other attempts (doc/notes/sign-gain.rst). Within 3% at the three corners, not at sf_cold and fs_hot, which stay listed in signoff/pending.
     - mac with an all-negative vector, linearity (sign_gain), sign-off and crossings
   * - A1
     - A both-edge sequencer gives 4.5 to 5.0 periods only at exactly 50% duty.
     - serious
     - Not adopted. READY stays on the fifth rising edge, and settling is judged at every phase (D1).
     - phases bench, sign-off
   * - A2
     - Power-down at tt, 85 C. An op-amp tail parked at VDD turns its PMOS pair on.
     - serious
     - The op-amp tail is parked at VSS and the activation tail at VDD.
     - supply (pd_current at 85 C), sign-off
   * - A3
     - ss_cold, w = +400 mV, x = -100 mV. 38 uA into LP and the activation tail falling out of saturation.
     - serious
     - As D3 and D4.
     - linearity (mirror_headroom) and activation bench, sign-off
   * - A4
     - A model with one betap a pair, fitted at three tails, misses the transistors' grid residuals by about 6% FS, because the tails run from 0.25 to 5 uA across weak and strong inversion.
     - serious
     - betap is fitted at 24 tail levels from 10 nA to 10 uA (10 of them between the standing and the full-scale tail at each corner) and interpolated in log(I). The converter is fitted on its square root with the standing current weighted, and its law has a weak-inversion knee (doc/notes/model-converter-knee.rst).
     - model bench (model_agreement, and model_np_gain, a row of the project's own) at every corner, planted fault missing_tail_unit, sign-off
   * - A5
     - A sequencer bench that compares only at rising edges misses a READY half a period early, and one that does not time the PD-to-READY interval misses a READY one edge early in some phases.
     - serious
     - tb/seq_tb.sv compares every output 1 ns before every rising and falling clock edge and times every PD-to-READY interval in rising edges against its model. READY one edge early is planted as tests/faults/ready_one_edge_early.patch.
     - seqbench (sequencer_bench, sequencer_reset), planted fault ready_one_edge_early, sign-off

Review of the signed-off column and its drawn array
---------------------------------------------------

The signed-off column was read again after a clean-clone CI run. Operating points were taken beyond
the input range, and the drawn array's GDS and extracted netlist were measured. Runs named "CI" are
the clean-clone `.ci/run` of commit c509d53 (28.7 minutes on 8 cores), in which every configuration in
signoff/ is signed off and biaxon simulates every analog block extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Clean-clone CI. The sequencer flow's synthesis hung in ABC until signoff's 30-minute time-out, and biaxon ended SIGNOFF FAIL with no slack figures. Standalone runs of the flow passed.
     - serious for CI
     - Each flow step and the netlist synthesis run through tools/bounded.sh (300 s and 120 s). A hung step is stopped with its process group, rerun once with a message, and a second hang fails (doc/notes/flow-hang.rst).
     - tests/test_bounded.py; seqflow in CI. The hang itself was not reproduced here.
   * - E2
     - ss_cold, every weight at +400 mV, x past its range. The op-amp's 35 uA class-A pull-up ran out and SUM folded back from +1.16 V to +0.51 V. At ff_hot the activation read +0.155 V against +0.775 V saturated.
     - serious
     - The class-A source is doubled to 70 uA (14 units of the 5 uA reference) and the driver to 20u/2u, so the amplifier rails in voltage before it runs out of current (doc/notes/output-fold-back.rst).
     - foldback bench, rows sum_monotonic and act_monotonic: zero reversals at every corner, CI
   * - E3
     - The drawn pairs had their dummies in separate islands, unequal end diffusion and opposite finger order in pairs A and B, so their edge offsets added at zero weight.
     - serious
     - Each pair is drawn as islands of 2u/4u fingers with a dummy at both ends inside the same diffusion, and both pairs of a synapse share one centroid with the same order towards DP and DN (doc/notes/layout-synarray.rst).
     - extracted netlist: every pair finger has as = ad = 0.38 pm2; mismatch_yield on the extracted column: 30 of 30 samples, CI
   * - E4
     - DP carried 230 fF of wiring and DN 296 fF, TB 30 % more than TA, and VREF and VBN2 coupled to one bus each.
     - serious
     - DP, DN and VREF run on Metal4 over the pairs between VSS shields, in the order VSS DN VSS DP VSS DN VSS DP VSS. The block maps onto itself with TA and TB swapped.
     - balance bench (tools/capbalance.py): rows bus_balance (0.29 %) and tail_balance (2.55 %) within 3 %, synarray in CI
   * - E5
     - The summer's groups had no end dummies and unbalanced drain direction, and SUMN coupled 16.5 fF to NB.
     - minor
     - Every matched group of the summer is a cross-quad of islands in two rows with end dummies.
     - extracted netlist: every finger of M1 to M8 has as = ad = 1.9 pm2, and the extraction lists no capacitance between SUMN and NB
   * - E6
     - 2,615 um2 a synapse, with an empty bus channel and unused upper metals.
     - minor
     - Buses over the devices on Metal4 and Metal5, dummies inside the diffusion, tie strips shared between rows.
     - array_area: 394.5 x 22.7 um, 1,120 um2 a synapse, CI
   * - E7
     - The kit's density deck fails on the block, so chip-level fill would land unevenly over matched groups. Antenna rules are not run by signoff.
     - minor
     - Every matched group of every drawn block carries fill exclusion on Metal1 to Metal5 and, holed round the poly, on Activ and GatPoly. Density and antenna stay chip-level checks.
     - layout section of doc/datasheet.rst, which lists the checks not run
   * - E8
     - sf_cold and fs_hot crossings. The all-negative full-scale vector misses by 6.64 and 5.46 % FS, and the sign gain ratio is 1.046 and 0.961.
     - serious for margin
     - Not fixed. A servo of the PMOS branch's gain to the NMOS branch is not built.
     - listed in signoff/pending (crossing-sign-gain rows). The crossings were not rerun on the extracted column.

Review of the second column and weight storage plan
---------------------------------------------------

The plan's sections on the second column and the weight storage were reviewed by reading and hand
arithmetic before the layer was built. The layer then ran at the typical corner as first-cut
transistors, with every bench in place. Runs named "CI" are the clean-clone `.ci/run` of the commit
that the README names for the layer, in which signoff/layer.toml runs every bench of the layer at
every corner. The storage blocks (wcell, wdac, wbuf) are schematics there, and the column's blocks are
extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The string's LSB is I x R and follows rppd, so an LSB of 6.25 mV at tt put the end codes at -440 and +433 mV at wcs, past the weight range, and codes -64 to +63 added a sign skew.
     - serious
     - Codes -63 to +63 (-64 is stored as -63). The string current is copied from IBIAS, and its segments are sized for 5.77 mV at tt, so the top code reaches 400 mV at wcs. Full scale of the stored mode is the output at the top code.
     - dac bench at every corner (lsb_mv, top_mv, bottom_mv), CI; pattern and storedmac, outside CI (make stored)
   * - W2
     - First wake after power-up with every code at +63. A refresh pass takes 16 periods and READY came at 5, so several cells were still at VREF and SUM was far short.
     - serious
     - wctl keeps a valid flag that reset, a write, a sleep longer than the hold time and a strobe cut short by power-down clear, and one complete pass of 16 strobes sets. READY of the stored mode is the sequencer's READY and valid.
     - wctlbench (reference model, passes and expiries), CI; storedwake from power-up and from a 4 us sleep, outside CI (make stored)
   * - W3
     - A shared replica loop takes about 0.15 us to take up a 13 uA step of one column's converter current, and the other column's tails sag meanwhile.
     - serious
     - Each column keeps its own wref. bias is shared, and biasb gives the second column its own amplifier and activation currents and its own precharge levels.
     - crosstalk bench (rows crosstalk_step and crosstalk_settled), CI
   * - W4
     - A droop of 1 mV a pass allows 62 pA, and real leakage of a few pA cannot be resolved by a transient.
     - serious
     - Leakage budget of 3.5 pA a cell at 85 C on fast process, measured by an operating point of the parked cell with its write line held by the parked buffer. The plan's drift figure was off by a factor of a thousand (0.7 mV in 100 us, not 100 ms), so the sleep timer of wctl expires after 128 periods and a longer sleep needs a refresh pass before READY (doc/notes/hold-time.rst).
     - leakage bench at ff_hot (row cell_leakage), CI
   * - W5
     - A register file of flip-flops made the layer about 6,700 devices and a wake-up about 90 minutes a corner.
     - serious
     - The register file is 112 latches with no reset transistor (reset opens every word with zero data) and wctl is 448 cells (6,062 transistors). Every stored bench starts its cells at VREF by an initial condition, which is also the state after power-up, and writes its codes through the port. The CI time is in the README.
     - CI time; wctl cell count from `make wctl`
   * - W6
     - A cell's write gate opens at the edge at which its DAC code changes, so the cell follows the unsettled write line and each refresh disturbs SUM.
     - serious
     - Not repaired yet.
     - No test yet; signoff/pending, row ``layer:spec:stored_*``
