Hang in the sequencer flow's synthesis
======================================

In one clean-clone CI run, the stock flow's synthesis of the sequencer never finished. yosys and
yosys-abc both sat idle on their pipes until signoff's 30-minute bench time-out, so biaxon ended
SIGNOFF FAIL with no slack figures and the run took 35 minutes. Eight runs of flow/seq_flow.sh on
their own passed. The hang is rare, and its cause inside ABC was not found.

Fix
  flow/seq_flow.sh now runs the flow one step at a time (synth, floorplan, place, cts, route,
  finish), each through tools/bounded.sh with a bound of 300 s (FLOW_STEP_SECONDS). The whole flow
  takes about 65 s here (flow/seq_flow.sh run alone on commit 7c70afe). A step that passes its bound is stopped with its whole process group, so yosys-abc
  goes with yosys, its half-written results are cleared by the flow's own clean_STEP target, and it
  is run once more. The script prints "bounded: flow step synth hung for 300 s and was stopped,
  rerunning it once", and a second hang fails the bench plainly. The synthesis that writes the
  sequencer's SPICE netlist (rtl/Makefile.inc) goes through the same wrapper with a bound of 120 s.
  The worst case is then two bounds of one step plus the flow, about 11 minutes, well inside the
  bench's time-out.

  tests/test_bounded.py checks the wrapper: a status passed through, a hang rerun and said, a second
  hang failing within its bound, the children of a hung step ended, and a bad bound refused. The
  hang itself was not reproduced here, so the rerun has not been seen on the real flow.

Cause found later
  A clean-clone CI run with TERM unset hung in the same step twice and the bound gave up. Yosys's
  ABC step deadlocks when TMPDIR is a long path and TERM is unset or dumb, which is how signoff runs
  a command, and the flow script pointed TMPDIR into its work folder under build/signoff/ (60 to 70
  characters). The flow script, now flow/run_flow.sh (it serves the sequencer and the weight
  controller alike), makes TMPDIR with `mktemp -d /tmp/flow.XXXXXX` and removes it on exit, and the
  weight controller's netlist synthesis (rtl/Makefile.inc) does the same with /tmp/wctl.XXXXXX. The
  step bounds stay as the guard. tests/test_wctlflow.py checks that the flow's TMPDIR is a folder
  under /tmp of fewer than 20 characters and that it is gone after the run.
