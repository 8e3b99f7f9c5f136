#!/usr/bin/env bash
# DWA logic bench in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/dwa_bench
mkdir -p "$work"

# Build
echo "compiling rtl/dwa.sv with benches/dwa_bench.sv"
iverilog -g2012 -Wall -o "$work/bench.vvp" "$root/benches/dwa_bench.sv" "$root/rtl/dwa.sv"

# Run, then insist on exactly one count line
vvp -n "$work/bench.vvp" | tee "$work/bench.log"
lines=$(grep -c '^failures = [0-9][0-9]*$' "$work/bench.log" || true)
if [ "$lines" != 1 ]; then
    echo "dwa_bench: expected one failure count, found $lines"
    exit 1
fi
