#!/bin/sh
# Run the mix_seq reset testbench in Icarus Verilog
set -eu

cd "$(dirname "$0")/.."

# Work in the run folder under signoff, so parallel runs do not share files
build="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$build"

# Compile
echo "seq_reset: compiling"
rm -f "$build/seq_reset.vvp" "$build/seq_reset.log"
iverilog -g2012 -Wall -Wno-timescale -o "$build/seq_reset.vvp" \
    tb/seq_reset.sv rtl/mix_seq.sv

# Simulate
echo "seq_reset: simulating"
status=0
vvp -n "$build/seq_reset.vvp" > "$build/seq_reset.log" 2>&1 || status=$?
grep -v '^FAIL\|\$finish' "$build/seq_reset.log" || true
grep '^FAIL' "$build/seq_reset.log" | head -20 || true

# Refuse a run that ended early
if [ "$status" -ne 0 ] || ! grep -q '^unknown_outputs = [0-9]' "$build/seq_reset.log"; then
    echo "seq_reset: simulation did not finish (exit $status)" >&2
    exit 1
fi
