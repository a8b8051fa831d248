#!/bin/sh
# Run a mix_seq or moomix_model testbench in Icarus Verilog
# Usage: tb/icarus.sh BENCH FIGURE [+name=value ...], e.g. tb/icarus.sh seq_bench failures
set -euf

cd "$(dirname "$0")/.."
bench="$1"
figure="$2"
shift 2

# Find the bench in tb/ or model/
if [ -f "tb/$bench.sv" ]; then
    source="tb/$bench.sv"
elif [ -f "model/$bench.sv" ]; then
    source="model/$bench.sv"
else
    echo "icarus: no testbench tb/$bench.sv or model/$bench.sv" >&2
    exit 1
fi

# Work in the run folder under signoff, so parallel runs do not share files
build="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$build"

# Refuse extra arguments that are not plusargs
for word in "$@"; do
    case "$word" in
        +?*=?*) ;;
        *) echo "$bench: argument '$word' is not +name=value" >&2; exit 1 ;;
    esac
done

# Take the model and its block parameters for a bench that instantiates it
# The parameter file holds one line of +name=value words, split by the shell
# with globbing off (set -f above).
sources="rtl/mix_seq.sv"
parameters=""
if grep -q '^[[:space:]]*moomix_model[[:space:]]' "$source"; then
    parameter_file="$build/model_params.args"
    if [ ! -f "$parameter_file" ]; then
        echo "$bench: the model's block parameters are missing, $parameter_file not found" >&2
        exit 1
    fi
    parameters=$(cat "$parameter_file")
    for word in $parameters; do
        case "$word" in
            +?*=?*) ;;
            *) echo "$bench: $parameter_file holds '$word', not +name=value" >&2; exit 1 ;;
        esac
    done
    if [ -z "$(echo $parameters)" ]; then
        echo "$bench: $parameter_file is empty" >&2
        exit 1
    fi
    sources="model/moomix_model.sv model/tone_meter.sv $sources"
fi

# Compile
echo "$bench: compiling"
rm -f "$build/$bench.vvp" "$build/$bench.log"
iverilog -g2012 -Wall -Wno-timescale -I model -s "$bench" -o "$build/$bench.vvp" \
    "$source" $sources

# Simulate
# The bench's own plusargs go first, because the first match of a name wins.
echo "$bench: simulating"
status=0
vvp -n "$build/$bench.vvp" "$@" $parameters > "$build/$bench.log" 2>&1 || status=$?
grep -v '^FAIL\|\$finish' "$build/$bench.log" || true
grep '^FAIL' "$build/$bench.log" | head -20 || true

# Refuse a run that ended early
if [ "$status" -ne 0 ] || ! grep -q "^$figure = -\{0,1\}[0-9]" "$build/$bench.log"; then
    echo "$bench: simulation did not finish (exit $status)" >&2
    exit 1
fi
