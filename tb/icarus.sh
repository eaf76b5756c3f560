#!/bin/sh
# Testbench of one logic block (seq or wctl) under Icarus, from the project root; works in
# $SIGNOFF_DIR or build/DESIGNbench.
# Only figure lines go to stdout. A failure count is a figure, so only a bench that can't run to its
# end exits non-zero.

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
design=${1:-}
case $design in
    seq|wctl) ;;
    *) echo "icarus.sh: give the design, seq or wctl, not '$design'" >&2; exit 1 ;;
esac
name=${design}bench
work=${SIGNOFF_DIR:-build/$name}

die() {
    echo "$name: $*" >&2
    exit 1
}

command -v "$IVERILOG" >/dev/null 2>&1 || die "iverilog not found ($IVERILOG)"
command -v "$VVP" >/dev/null 2>&1 || die "vvp not found ($VVP)"
for src in rtl/$design.sv tb/${design}_tb.sv; do
    [ -f "$src" ] || die "$src not found (start from the project's root)"
done

mkdir -p "$work" || die "cannot create $work"
vvpfile=$work/${design}_tb.vvp
log=$work/${design}_tb.log
rm -f "$vvpfile" "$log" "$work/compile.log"

if ! "$IVERILOG" -g2012 -o "$vvpfile" rtl/$design.sv tb/${design}_tb.sv >"$work/compile.log" 2>&1; then
    sed -n '1,20p' "$work/compile.log" >&2
    die "compilation failed, see $work/compile.log"
fi

"$VVP" -n "$vvpfile" </dev/null >"$log" 2>&1
rc=$?
[ "$rc" = 0 ] || {
    grep -E '^(FATAL|ERROR)' "$log" | sed -n '1,5p' >&2
    die "vvp failed (status $rc), see $log"
}

for name in failures reset_unknowns; do
    n=$(grep -c -E "^$name = [0-9]+\$" "$log")
    [ "$n" = 1 ] || die "$log has $n lines '$name = N' instead of one: the bench did not run to its end"
done

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
if [ "$failures" != 0 ]; then
    echo "$name: $failures failed checks; the first ones:" >&2
    grep '^FAIL' "$log" | sed -n '1,5p' >&2
fi

grep -E '^[a-z_]+ = [0-9]+$' "$log"
exit 0
