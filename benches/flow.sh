#!/usr/bin/env bash
# Flow check: the stock OpenROAD flow on the control logic, then its figures
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
figures="route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns"

fail() {
  echo "flow: $1" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts at FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "no sky130A under PDK_ROOT"
rm -rf "$work"
mkdir -p "$work"

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/rtl/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

TIMEFORMAT="%U %S %R"
{ time "${flow[@]}" finish > "$out/flow.log" 2>&1; } 2> "$out/flow_time.txt"
status=$?
if [ $status -ne 0 ]; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow stopped with status $status (log in $out/flow.log)"
fi

# make run pipes OpenROAD through tee, so its status says nothing and every figure is checked.
{ time "${flow[@]}" run RUN_SCRIPT="$root/rtl/flow/figures.tcl" > "$out/figures.log" 2>&1; } \
  2> "$out/figures_time.txt"
grep -E "^\[(ERROR|WARNING)|^Error" "$out/figures.log" >&2
for name in $figures; do
  grep -qE "^$name = -?[0-9.]+$" "$out/figures.log" || fail "no $name (log in $out/figures.log)"
done
grep -E "^($(echo $figures | tr ' ' '|')) = " "$out/figures.log"

cat "$out/flow_time.txt" "$out/figures_time.txt" | awk '
  { user += $1; sys += $2; elapsed += $3 }
  END { printf "flow CPU time: %.1f s (%.1f user, %.1f sys), %.1f s elapsed\n", user + sys, user, sys, elapsed }'
