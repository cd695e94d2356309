#!/bin/bash
set -u

usage() {
  echo "usage: logic/run.sh [--check] logic|reset" >&2
  echo "  --check  also exit 1 when the figure is not zero" >&2
  exit 2
}

root=$(cd "$(dirname "$0")/.." && pwd)
check=0
if [ "${1:-}" = "--check" ]; then
  check=1
  shift
fi
[ $# -eq 1 ] || usage

case $1 in
  logic)
    top=wooshift_monitor_tb
    figure=failures
    sources=(logic/wooshift_monitor_tb.sv model/wooshift_model.sv logic/wooshift_monitor.sv)
    ;;
  reset)
    top=wooshift_monitor_reset_tb
    figure=unknown_outputs
    sources=(logic/wooshift_monitor_reset_tb.sv logic/wooshift_monitor.sv)
    ;;
  *)
    usage
    ;;
esac

work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1
cd "$root" || exit 1

# COMPILE
if ! iverilog -g2012 -s "$top" -o "$work/$top.vvp" "${sources[@]}" > "$work/$top.compile.log" 2>&1; then
  cat "$work/$top.compile.log" >&2
  echo "$top: compile failed" >&2
  exit 1
fi

# RUN
# The bench prints its figure only when it reaches its end, so a $fatal,
# a time-out or a crash leaves no figure line.
vvp -n "$work/$top.vvp" "+wooshift_params=$root/model/wooshift_params_tt.txt" > "$work/$top.log" 2>&1
status=$?
grep -v -E "^$figure = [0-9]+$" "$work/$top.log"
if [ $status -ne 0 ]; then
  echo "$top: simulation exited with status $status" >&2
  exit 1
fi

# FIGURE
lines=$(grep -c -E "^$figure = [0-9]+$" "$work/$top.log")
if [ "$lines" -ne 1 ]; then
  echo "$top: expected one '$figure = N' line, found $lines" >&2
  exit 1
fi
line=$(grep -E "^$figure = [0-9]+$" "$work/$top.log")
echo "$line"
if [ $check -eq 1 ] && [ "$line" != "$figure = 0" ]; then
  exit 1
fi
exit 0
