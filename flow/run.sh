#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
stage=sky130hd/agc_ctrl/base
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
[ -d "$liberty" ] || fail "no sky130_fd_sc_hd Liberty under $liberty"

# stock flow
# every run starts clean because the flow's make does not track config.mk or the SDC
rm -rf "$work"
mkdir -p "$work"
if ! /usr/bin/time -v -o "$work/time.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish >"$work/make.log" 2>&1; then
    tail -n 30 "$work/make.log" >&2
    fail "the flow stopped, see build/flow/make.log"
fi
awk -F': ' '/User time|System time/ { cpu += $2 } /Elapsed/ { wall = $2 } END { printf "flow: %.0f CPU-seconds, %s wall\n", cpu, wall }' \
    "$work/time.txt" >&2

# route violations
drc_report=$work/reports/$stage/5_route_drc.rpt
route_log=$work/logs/$stage/5_2_route.log
[ -f "$drc_report" ] || fail "no detailed-route DRC report"
drc=$(grep -c '^violation type:' "$drc_report" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $route_log"
[ "$drc" -eq "$logged" ] || fail "the DRC report lists $drc violations, the route log $logged"

# timing, one corner at a time
declare -A figures
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/sta_$corner.log
    AGC_CTRL_RESULTS=$work/results/$stage AGC_CTRL_LIBERTY=$lib AGC_CTRL_SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init -threads 1 flow/sta.tcl >"$log" 2>&1 || { tail -n 20 "$log" >&2; fail "timing at $corner failed"; }
    for name in setup_slack_ns hold_slack_ns cells area_um2 die_area_um2 antenna_violations; do
        value=$(sed -n "s/^$name = \([-0-9.e+]*\)$/\1/p" "$log")
        [ -n "$value" ] || fail "no $name in $log"
        figures[$name,$corner]=$value
    done
done

worst() {
    awk -v slow="${figures[$1,slow]}" -v fast="${figures[$1,fast]}" 'BEGIN { print (slow + 0 < fast + 0) ? slow : fast }'
}

echo "route_violations = $((drc + figures[antenna_violations,slow]))"
echo "setup_slack_ns = $(worst setup_slack_ns)"
echo "hold_slack_ns = $(worst hold_slack_ns)"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = ${figures[setup_slack_ns,$corner]}"
    echo "hold_slack_${corner}_ns = ${figures[hold_slack_ns,$corner]}"
done
echo "area_um2 = ${figures[area_um2,slow]}"
echo "die_area_um2 = ${figures[die_area_um2,slow]}"
echo "cells = ${figures[cells,slow]}"
