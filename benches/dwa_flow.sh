#!/usr/bin/env bash
# DWA logic through the stock flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/dwa_flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/dwa/base

# Run the flow in a clean folder
# yosys-abc writes its scratch files under TMPDIR, which must be writable.
export TMPDIR=/tmp
rm -rf "$work"
mkdir -p "$work"
echo "flow: $work"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/dwa/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1); then
    tail -40 "$work/flow.log"
    echo "flow failed, log in $work/flow.log"
    exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s"

# Time both corners and check antennas on the routed database
echo "timing the slow and fast corners with a 5% derate"
DWA_RESULTS=$results DWA_FLOW_DIR=$root/flow/dwa \
    DWA_SLOW_LIB=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    DWA_FAST_LIB=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
    openroad -no_splash -no_init -exit "$root/flow/dwa/measure.tcl" > "$work/measure.log" 2>&1 || {
        tail -40 "$work/measure.log"
        echo "timing failed, log in $work/measure.log"
        exit 1
    }
grep '^corner \|^antenna_nets ' "$work/measure.log" || true

# Print the figures
"$root/.venv/bin/python" "$root/benches/dwa_flow_post.py" "$work/measure.log" \
    "$work/reports/ihp-sg13g2/dwa/base/5_route_drc.rpt"
