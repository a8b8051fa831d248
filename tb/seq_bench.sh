#!/bin/sh
# Run the mix_seq self-checking testbench in Icarus Verilog
set -eu

cd "$(dirname "$0")/.."

# Work in the run folder under signoff, so parallel runs do not share files
build="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$build"

# Compile
echo "seq_bench: compiling"
rm -f "$build/seq_bench.vvp" "$build/seq_bench.log"
iverilog -g2012 -Wall -Wno-timescale -o "$build/seq_bench.vvp" \
    tb/seq_bench.sv rtl/mix_seq.sv

# Simulate
echo "seq_bench: simulating"
status=0
vvp -n "$build/seq_bench.vvp" > "$build/seq_bench.log" 2>&1 || status=$?
grep -v '^FAIL\|\$finish' "$build/seq_bench.log" || true
grep '^FAIL' "$build/seq_bench.log" | head -20 || true

# Refuse a run that ended early
if [ "$status" -ne 0 ] || ! grep -q '^failures = [0-9]' "$build/seq_bench.log"; then
    echo "seq_bench: simulation did not finish (exit $status)" >&2
    exit 1
fi
