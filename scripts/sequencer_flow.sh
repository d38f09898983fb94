#!/usr/bin/env bash
# ORFS flow of the sequencer on sky130hd: slack at the slow and fast corners and violations after routing
set -euo pipefail
export LC_ALL=C

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$out/orfs/results/sky130hd/zapthermo_sequencer/base
logs=$out/orfs/logs/sky130hd/zapthermo_sequencer/base
export SEQUENCER_SDC=$root/flow/constraint.sdc
export RESULTS_DIR=$results
export RUN_DIR=$out

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

# Stock flow, from a clean work folder
rm -rf "$out/orfs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out/orfs" FLOW_VARIANT=base NUM_CORES=2 finish \
        > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    fail "the flow failed (log in $out/flow.log)"
fi
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Reads one 'key value' line that a Tcl step printed.
read_figure() {
    local key=$1 log=$2 value
    value=$(awk -v key="$key" '$1 == key { print $2 }' "$log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no single $key in $log"
    echo "$value"
}

# Slack at each corner, one corner per session
corner_slack() {
    local name=$1 lib=$2 log=$out/slack_$1.log setup hold
    if ! CORNER_LIB=$lib_dir/$lib openroad -no_init -no_splash -threads 2 -exit \
            flow/slack.tcl > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $name corner failed (log in $log)"
    fi
    setup=$(read_figure corner_setup "$log")
    hold=$(read_figure corner_hold "$log")
    awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.3f\n", (a < b ? a : b) }'
}

slack_slow=$(corner_slack slow sky130_fd_sc_hd__ss_100C_1v60.lib)
slack_fast=$(corner_slack fast sky130_fd_sc_hd__ff_n40C_1v95.lib)

# Violations after routing
# The detailed router writes an empty DRC report when it is clean, so its
# count is taken from the route step's metrics, where a missing key fails.
drc=$(jq -e '."detailedroute__route__drc_errors"' "$logs/5_2_route.json") \
    || fail "no DRC count in $logs/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "DRC count '$drc' is not a number"

if ! openroad -no_init -no_splash -exit flow/violations.tcl > "$out/violations.log" 2>&1; then
    tail -n 20 "$out/violations.log" >&2
    fail "the antenna and routing check failed (log in $out/violations.log)"
fi
antenna=$(read_figure count_antenna "$out/violations.log")
unrouted=$(read_figure count_unrouted "$out/violations.log")
echo "drc $drc, antenna nets $antenna, unrouted nets $unrouted" > "$out/violations.txt"

echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "violations = $((drc + antenna + unrouted))"
