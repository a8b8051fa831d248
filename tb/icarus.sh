#!/bin/sh
# Run a mix_seq testbench in Icarus Verilog
# Usage: tb/icarus.sh BENCH FIGURE, e.g. tb/icarus.sh seq_bench failures
set -eu

cd "$(dirname "$0")/.."
bench="$1"
figure="$2"
test -f "tb/$bench.sv" || { echo "icarus: no testbench tb/$bench.sv" >&2; exit 1; }

# Work in the run folder under signoff, so parallel runs do not share files
build="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$build"

# Compile
echo "$bench: compiling"
rm -f "$build/$bench.vvp" "$build/$bench.log"
iverilog -g2012 -Wall -Wno-timescale -o "$build/$bench.vvp" \
    "tb/$bench.sv" rtl/mix_seq.sv

# Simulate
echo "$bench: simulating"
status=0
vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1 || status=$?
grep -v '^FAIL\|\$finish' "$build/$bench.log" || true
grep '^FAIL' "$build/$bench.log" | head -20 || true

# Refuse a run that ended early
if [ "$status" -ne 0 ] || ! grep -q "^$figure = [0-9]" "$build/$bench.log"; then
    echo "$bench: simulation did not finish (exit $status)" >&2
    exit 1
fi
