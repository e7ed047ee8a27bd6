#!/bin/bash
# Places and routes ttd_ctrl with OpenROAD-flow-scripts and prints slack and route violations.
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}
work=$root/build/flow
platform_dir=$flow_home/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/ttd_ctrl/base
logs=$work/logs/ihp-sg13g2/ttd_ctrl/base

command -v openroad >/dev/null || { echo "openroad not found" >&2; exit 2; }
command -v yosys >/dev/null || { echo "yosys not found" >&2; exit 2; }

# Every run starts from synthesis.
rm -rf "$work"
mkdir -p "$work/report"

export TMPDIR=/tmp
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        TTD_ROOT="$root" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow stopped, see $work/flow.log" >&2
    exit 1
fi

# slack, one corner a session
report_corner() {
    local corner=$1 lib=$2 factor=$3
    REPORT_CORNER=$corner REPORT_LIB=$lib REPORT_RC_FACTOR=$factor \
    REPORT_SDC="$root/flow/ttd_ctrl.sdc" REPORT_DIR="$work/report" \
    RESULTS_DIR="$results" PLATFORM_DIR="$platform_dir" \
    RCX_RULES="$platform_dir/rcx_patterns.rules" \
        openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report/$corner.log" 2>&1 || {
        tail -n 20 "$work/report/$corner.log" >&2
        echo "timing report at the $corner corner failed" >&2
        exit 1
    }
}
report_corner slow "$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.11
report_corner fast "$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.89

worst() {
    awk -v kind="$1" '$1 == "corner" && $3 == kind {
        if (n == 0 || $4 < w) w = $4; n++ }
        END { if (n == 2) printf "%.3f\n", w }' "$work/report/slow.log" "$work/report/fast.log"
}
setup=$(worst setup_slack)
hold=$(worst hold_slack)

# violations after detailed routing and the antenna check
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json")
antenna=$(sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)

if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$drc" ] || [ -z "$antenna" ]; then
    echo "a report lacks its figure, see $work" >&2
    exit 1
fi

grep -h '^corner' "$work/report/slow.log" "$work/report/fast.log"
echo "detailed route: $drc violations, antenna check: $antenna nets"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
