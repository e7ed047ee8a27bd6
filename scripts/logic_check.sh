#!/bin/bash
# Runs the ttd_ctrl testbench and reset test in Icarus and prints their figures.
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic/sim}
mkdir -p "$work"
command -v iverilog >/dev/null || { echo "iverilog not found" >&2; exit 2; }

run_bench() {
    local top=$1
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" rtl/ttd_ctrl.sv "rtl/$top.sv"
    vvp -n "$work/$top.vvp" > "$work/$top.log"
}

run_bench ttd_ctrl_tb
run_bench ttd_ctrl_reset_tb

# A figure counts only if the bench reached its end.
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/ttd_ctrl_tb.log")
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/ttd_ctrl_reset_tb.log")
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
    echo "a bench ended without its figure, see $work" >&2
    exit 1
fi

grep -h '^mismatch\|^reset output\|^checks' "$work/ttd_ctrl_tb.log" "$work/ttd_ctrl_reset_tb.log" || true
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
