#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$out"

iverilog -g2012 -o "$out/agc_ctrl_reset_tb.vvp" rtl/agc_ctrl.sv tb/agc_ctrl_reset_tb.sv

log="$out/agc_ctrl_reset_tb.log"
if ! vvp -n "$out/agc_ctrl_reset_tb.vvp" > "$log" 2>&1; then
    cat "$log"
    echo "reset test failed to run"
    exit 1
fi
cat "$log"
grep -q '^unknowns = [0-9][0-9]*$' "$log" || { echo "reset test printed no count of unknowns"; exit 1; }
