#!/usr/bin/env bash
# Logic bench and reset test of the timing control in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/logic_tb.vvp" \
    "$root/rtl/ustpulse_ctrl.sv" "$root/rtl/ustpulse_model.sv" "$root/benches/logic_tb.sv" \
    2> "$work/iverilog.log" || { cat "$work/iverilog.log" >&2; exit 1; }

vvp -n "$work/logic_tb.vvp" > "$work/logic.log"
cat "$work/logic.log"

# both figures or nothing
for figure in failures unknown_outputs; do
    grep -q "^$figure = [0-9]*$" "$work/logic.log" || { echo "no $figure printed" >&2; exit 1; }
done
