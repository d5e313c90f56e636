#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/tb}"
mkdir -p "$out"

shopt -s nullglob
cases=(tests/cases/ctrl_*.txt)
if [ ${#cases[@]} -eq 0 ]; then
    echo "no case files tests/cases/ctrl_*.txt"
    exit 1
fi

iverilog -g2012 -o "$out/agc_ctrl_tb.vvp" rtl/agc_ctrl.sv tb/agc_ctrl_tb.sv

total=0
for case in "${cases[@]}"; do
    log="$out/$(basename "$case" .txt).log"
    if ! vvp -n "$out/agc_ctrl_tb.vvp" "+cases=$case" > "$log" 2>&1; then
        cat "$log"
        echo "$case: simulation failed"
        exit 1
    fi
    count=$(sed -n 's/^mismatches = \([0-9][0-9]*\)$/\1/p' "$log")
    if [ -z "$count" ]; then
        cat "$log"
        echo "$case: no mismatch count"
        exit 1
    fi
    grep -v '^mismatches = ' "$log" || true
    total=$((total + count))
done
echo "mismatches = $total"
