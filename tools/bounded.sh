#!/bin/sh
# Run one tool step under a time bound, once more if it hangs, and fail on a second hang.
# usage: bounded.sh NAME SECONDS [--before 'COMMAND'] -- COMMAND [ARG ...]
# COMMAND runs in its own process group, and a hang ends the whole group, so a tool's children
# (yosys-abc under yosys) go with it. --before runs before the retry, to clear a half-written step.
set -u

name=$1
seconds=$2
shift 2
before=
if [ "${1:-}" = "--before" ]; then
  before=$2
  shift 2
fi
[ "${1:-}" = "--" ] && shift
[ $# -gt 0 ] || { echo "bounded: $name: no command given" >&2; exit 2; }
case $seconds in
  ''|*[!0-9]*) echo "bounded: $name: bound '$seconds' is not a whole number of seconds" >&2; exit 2 ;;
esac
command -v timeout >/dev/null 2>&1 || { echo "bounded: timeout is not on PATH" >&2; exit 2; }

attempt=1
while :; do
  timeout -k 10 "$seconds" "$@"
  status=$?
  # 124: the bound ran out, 137: the process group had to be killed
  if [ $status -ne 124 ] && [ $status -ne 137 ]; then
    exit $status
  fi
  if [ $attempt -ge 2 ]; then
    echo "bounded: $name hung again after $seconds s, giving up" >&2
    exit 1
  fi
  echo "bounded: $name hung for $seconds s and was stopped, rerunning it once" >&2
  if [ -n "$before" ]; then
    sh -c "$before" || { echo "bounded: $name: '$before' failed before the rerun" >&2; exit 1; }
  fi
  attempt=2
done
