#!/bin/sh
# Place and route of a logic block (seq or wctl) on the stock OpenROAD flow, with its slacks and
# routing violations
# usage: run_flow.sh [seq|wctl]
set -eu

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

root=$(pwd)
flow=$root/flow
design=${1:-seq}
case $design in
  seq)  config=$flow/config.mk
        inputs="rtl/seq.sv flow/config.mk flow/seq.sdc flow/io.tcl" ;;
  wctl) config=$flow/wctl/config.mk
        inputs="rtl/wctl.sv flow/wctl/config.mk flow/wctl/wctl.sdc flow/wctl/io.tcl" ;;
  *)    fail "unknown design '$design' (seq or wctl)" ;;
esac
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=ihp-sg13g2

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
elif [ "$design" = seq ]; then
  work=build/flow
else
  work=build/flow-$design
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
for file in $inputs flow/post_cts.tcl flow/timing.tcl; do
  [ -f "$root/$file" ] || fail "missing $file (run from the project root)"
done

# fresh work folder
# The flow does not rebuild when config.mk or a hook changes, so every run
# starts empty. HOME points inside it too, because the flow's tools write
# settings there and the caller's may be missing or read-only.
rm -rf "$work"
mkdir -p "$work/run" "$work/home" "$work/hooks"
chmod 700 "$work/run"
export XDG_RUNTIME_DIR="$work/run" HOME="$work/home"

# Yosys's ABC deadlocks on its pipes when TMPDIR is a long path and TERM is
# unset, as under signoff, so the temporary folder is a short one under /tmp.
tmp=$(mktemp -d /tmp/flow.XXXXXX) || fail "mktemp could not make a folder under /tmp"
trap 'rm -rf "$tmp"' EXIT
trap 'exit 1' HUP INT TERM
export TMPDIR="$tmp"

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
  make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# flow, one bounded step at a time
# Yosys's ABC step once hung with both processes idle on their pipes, rarely and not reproducibly,
# so every step gets a bound far inside the bench's own time-out and one rerun after a hang.
step_seconds=${FLOW_STEP_SECONDS:-300}
echo "run_flow: running the $design flow in $work (log flow.log)" >&2
: >"$work/flow.log"
for step in synth floorplan place cts route finish; do
  if ! sh "$root/tools/bounded.sh" "flow step $step" "$step_seconds" \
      --before "make --no-print-directory -C '$FLOW_HOME' DESIGN_CONFIG='$config' WORK_HOME='$work' clean_$step >>'$work/flow.log' 2>&1" \
      -- make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$step" \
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

export FLOW_RESULTS="$work/results/$platform/$design/base"
export FLOW_LIBS="slow {$slow} fast {$fast}"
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
