#!/usr/bin/env bash
# DWA logic testbench in Icarus
set -euo pipefail
bench=${1:?usage: dwa_icarus.sh BENCH FIGURE...}
: "${2:?usage: dwa_icarus.sh BENCH FIGURE...}"
shift
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/$bench
mkdir -p "$work"

# Build
echo "compiling rtl/dwa.sv with benches/$bench.sv"
iverilog -g2012 -Wall -o "$work/bench.vvp" "$root/benches/$bench.sv" "$root/rtl/dwa.sv"

# Run, then insist on exactly one count line for each figure
vvp -n "$work/bench.vvp" | tee "$work/bench.log"
for figure in "$@"; do
    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$work/bench.log" || true)
    if [ "$lines" != 1 ]; then
        echo "$bench: expected one $figure line, found $lines"
        exit 1
    fi
done
