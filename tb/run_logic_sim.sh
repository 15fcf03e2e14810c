#!/usr/bin/env bash
# ============================================================================
# run_logic_sim.sh   compile and run the licwave_tar testbench
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_sim}
mkdir -p "$work"
log=$work/licwave_tar_tb.log

# compile and simulate
iverilog -g2012 -Wall -Wno-timescale -o "$work/licwave_tar_tb.vvp" \
  "$root/rtl/licwave_tar.sv" "$root/tb/licwave_tar_tb.sv" > "$log" 2>&1 || {
  echo "compilation failed, see $log" >&2; exit 1; }
vvp -n "$work/licwave_tar_tb.vvp" >> "$log" 2>&1 || {
  echo "simulation failed, see $log" >&2; exit 1; }

# A bench that stops early prints no closing line, and its counts are void.
grep -q '^licwave_tar_tb: finished' "$log" || {
  echo "testbench did not reach its end, see $log" >&2; exit 1; }

for figure in failures unknown_outputs; do
  line=$(grep -E "^$figure = [0-9]+$" "$log" | tail -n 1) || {
    echo "no $figure count in $log" >&2; exit 1; }
  echo "$line"
done

grep -E '^(mismatch|unknown output)' "$log" >&2 || true
