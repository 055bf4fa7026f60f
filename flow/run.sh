#!/usr/bin/env bash
# Stock OpenROAD flow of replay_ctrl, then setup and hold at the slow and the fast Liberty corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/replay_ctrl/base
reports=$work/reports/ihp-sg13g2/replay_ctrl/base
libs=$flow_home/platforms/ihp-sg13g2/lib

rm -rf "$work"
mkdir -p "$work"

# the flow stops at the final report, ahead of make lvs, which fails as installed
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# no latch in the synthesised netlist
netlist=$results/1_2_yosys.v
latches=$(grep -cE '^\s*sg13g2_(dl[hl]|s?lgcp)\w* ' "$netlist" || true)
cells=$(awk '/ cells$/ {print $1; exit}' "$reports/synth_stat.txt")
if [[ -z "$cells" || "$latches" != 0 ]]; then
    echo "synthesised netlist: ${cells:-unread} cells, ${latches} latches" >&2
    exit 1
fi
echo "synthesised netlist: $cells cells, no latch"

# routing violations: the detailed router's last DRC report, checked against its log, and the
# antenna check that follows it
route_log=$work/logs/ihp-sg13g2/replay_ctrl/base/5_2_route.log
drc=$reports/5_route_drc.rpt
last_figure() { { grep -E "$1" "$route_log" || true; } | tail -n 1 | sed -E "s/$2/\1/"; }
drc_logged=$(last_figure 'DRT-0199\].*Number of violations = [0-9]+' '.*= ([0-9]+)\..*')
net_antennas=$(last_figure 'ANT-0002\] Found [0-9]+ net violations' '.*Found ([0-9]+) net.*')
pin_antennas=$(last_figure 'ANT-0001\] Found [0-9]+ pin violations' '.*Found ([0-9]+) pin.*')
if [[ ! -f "$drc" || -z "$drc_logged" || -z "$net_antennas" || -z "$pin_antennas" ]]; then
    echo "routing reports unread" >&2
    exit 1
fi
drc_count=$(grep -c "violation type" "$drc" || true)
if [[ "$drc_count" != "$drc_logged" ]]; then
    echo "DRC report lists $drc_count violations, the router's log $drc_logged" >&2
    exit 1
fi
route_violations=$((drc_count + net_antennas + pin_antennas))

# each corner in a session of its own
declare -A figures
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib; macro=ss ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib; macro=ff ;;
    esac
    report=$work/timing_$corner.txt
    CONTROLLER_FLOW_DIR=$root/flow CORNER_LIB=$lib MACRO_CORNER=$macro RESULTS=$results REPORT=$report \
        openroad -no_init -exit "$root/flow/corner_timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log"
        echo "timing at the $corner corner failed" >&2
        exit 1
    }
    for check in setup hold; do
        value=$(awk -v key="${check}_slack_ns" '$1 == key {print $2}' "$report" 2>/dev/null || true)
        if ! [[ "$value" =~ ^-?[0-9]+\.[0-9]+$ ]]; then
            echo "$check slack at the $corner corner unread (${value:-nothing})" >&2
            exit 1
        fi
        figures[${check}_$corner]=$value
    done
done

echo "route_violations = $route_violations"
echo "setup_slack_slow_ns = ${figures[setup_slow]}"
echo "hold_slack_slow_ns = ${figures[hold_slow]}"
echo "setup_slack_fast_ns = ${figures[setup_fast]}"
echo "hold_slack_fast_ns = ${figures[hold_fast]}"
