#!/usr/bin/env bash
# Logic bench: the control logic in Icarus against its self-checking testbench
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

# A bench that does not run to its report still prints both figures, as failures.
fail() {
  echo "logic bench: $1" >&2
  grep -q "^failures = " "$out/logic.log" 2>/dev/null || echo "failures = 1"
  grep -q "^unknown_outputs = " "$out/logic.log" 2>/dev/null || echo "unknown_outputs = 12"
  exit 1
}

rm -f "$out/logic.log" "$out/jasecho_ctrl_tb.vvp" "$out/simulation.pipe"
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  test -r "$file" || fail "missing cell models: $file"
done

# FUNCTIONAL picks the kit's zero-delay models, and UNIT_DELAY is defined empty to keep them so.
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$out/jasecho_ctrl_tb.vvp" \
  "$root/rtl/tb/jasecho_ctrl_tb.sv" "$root/rtl/jasecho_ctrl.sv" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" > "$out/compile.log" 2>&1
status=$?
cat "$out/compile.log" >&2
[ $status -eq 0 ] || fail "compilation failed"

# The testbench stops itself at its step and event limits. Inside a zero-delay loop vvp keeps
# running after $fatal, so it is ended here once the testbench says it has stopped.
mkfifo "$out/simulation.pipe"
vvp -n "$out/jasecho_ctrl_tb.vvp" > "$out/simulation.pipe" 2>&1 &
simulation=$!
stopped=""
while IFS= read -r line; do
  echo "$line" | tee -a "$out/logic.log"
  case $line in
    "simulation stopped"*) stopped=$line; kill "$simulation" 2> /dev/null ;;
  esac
done < "$out/simulation.pipe"
wait "$simulation"
status=$?
rm -f "$out/simulation.pipe"

# vvp exits with status 0 on SIGTERM, so the stop itself is the failure.
[ -z "$stopped" ] || fail "$stopped"
[ $status -eq 0 ] || fail "simulation exited with status $status"
grep -q "^failures = [0-9]*$" "$out/logic.log" || fail "no failure count"
grep -q "^unknown_outputs = [0-9]*$" "$out/logic.log" || fail "no unknown-output count"
