#!/bin/sh
# Sequencer place and route on the stock OpenROAD flow, with its slacks and routing violations
set -eu

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

root=$(pwd)
flow=$root/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=ihp-sg13g2

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=build/flow
fi
case $work in
  /*) ;;
  *) work=$root/$work ;;
esac

# tools and inputs
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at FLOW_HOME=$FLOW_HOME"
[ -d "$FLOW_HOME/platforms/$platform" ] || fail "no platform $platform under $FLOW_HOME/platforms"
for tool in make openroad yosys klayout; do
  command -v $tool >/dev/null 2>&1 || fail "$tool is not on PATH"
done
for file in rtl/seq.sv flow/config.mk flow/seq.sdc flow/io.tcl flow/post_cts.tcl flow/timing.tcl; do
  [ -f "$root/$file" ] || fail "missing $file (run from the project root)"
done

# fresh work folder
# The flow does not rebuild when config.mk or a hook changes, so every run
# starts empty. HOME points inside it too, because the flow's tools write
# settings there and the caller's may be missing or read-only.
rm -rf "$work"
mkdir -p "$work/tmp" "$work/run" "$work/home" "$work/hooks"
chmod 700 "$work/run"
export TMPDIR="$work/tmp" XDG_RUNTIME_DIR="$work/run" HOME="$work/home"

# track and global route hooks
cat >"$work/hooks/tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat >"$work/hooks/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

orfs() {
  make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# flow, one bounded step at a time
# Yosys's ABC step once hung with both processes idle on their pipes, rarely and not reproducibly,
# so every step gets a bound far inside the bench's own time-out and one rerun after a hang.
step_seconds=${FLOW_STEP_SECONDS:-300}
echo "seq_flow: running the flow in $work (log flow.log)" >&2
: >"$work/flow.log"
for step in synth floorplan place cts route finish; do
  if ! sh "$root/tools/bounded.sh" "flow step $step" "$step_seconds" \
      --before "make --no-print-directory -C '$FLOW_HOME' DESIGN_CONFIG='$flow/config.mk' WORK_HOME='$work' clean_$step >>'$work/flow.log' 2>&1" \
      -- make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$step" \
      >>"$work/flow.log" 2>"$work/step.err"; then
    cat "$work/step.err" >&2
    tail -n 20 "$work/flow.log" >&2
    fail "flow step $step failed, see $work/flow.log"
  fi
  cat "$work/step.err" >>"$work/flow.log"
  grep '^bounded:' "$work/step.err" >&2 || true
done

# sign-off view
lib_files() {
  orfs "print-$1" 2>/dev/null | sed -n "s/^$1: *//p"
}
slow=$(lib_files SLOW_LIB_FILES)
fast=$(lib_files FAST_LIB_FILES)
[ -n "$slow" ] && [ -n "$fast" ] || fail "could not read the corners' Liberty files from the flow"

export SEQ_RESULTS="$work/results/$platform/seq/base"
export SEQ_LIBS="slow {$slow} fast {$fast}"
if ! openroad -no_init -no_splash -threads 2 -exit "$flow/timing.tcl" >"$work/timing.log" 2>&1; then
  tail -n 20 "$work/timing.log" >&2
  fail "timing.tcl failed, see $work/timing.log"
fi

# figures
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
for name in setup_slack_ns hold_slack_ns drc_violations; do
  count=$(grep -Ec "^$name = $number\$" "$work/timing.log" || true)
  [ "$count" = 1 ] || fail "timing.tcl gave no single number for $name, see $work/timing.log"
done
grep -E "^[a-z0-9_]+ = $number\$" "$work/timing.log"
