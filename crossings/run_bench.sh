#!/bin/sh
# One bench at one crossing corner
# Usage: crossings/run_bench.sh CONFIG CORNER BENCH OUT
set -u

cd "$(dirname "$0")/.."
config="$1"
corner="$2"
bench="$3"
out="$4"
log="$out.log"

# Rows that the specification bounds at the typical corner alone
typical_rows="p_active"

# Run the bench on one core
# The log sits beside the run folder, because signoff empties that folder first.
echo "crossings: $bench at $corner"
rm -rf "$out"
mkdir -p "$(dirname "$out")"
status=0
signoff sim -j 1 "$config" "$bench" --corner "$corner" --samples 0 --out "$out" > "$log" 2>&1 || status=$?

# Print the figures of every run and its post script
figures="$out.figures"
: > "$figures"
for run_log in "$out"/spec/"$bench"/*/run.log "$out"/spec/"$bench"/*/post.log; do
    test -f "$run_log" || continue
    grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eEnaifNAIF]+[[:space:]]*$' "$run_log" \
        | sed -e 's/[[:space:]]*$//' -e "s/^\([^ ]*\) = \(.*\)$/$corner,$bench,\1,\2/" >> "$figures"
done
sed "s/^[^,]*,[^,]*,\([^,]*\),\(.*\)$/  $bench at $corner: \1 = \2/" "$figures"
grep '^row ' "$log" | sed "s/^/  $bench at $corner: /"

# Excuse a miss only on a row bounded at tt alone, and only where it was measured
if [ "$status" -ne 0 ]; then
    others=$(grep '^row ' "$log" | grep -v ', met' | sed 's/^row \([^,]*\), \(.*\)$/\1 \2/' \
        | while read -r row verdict; do
            case " $typical_rows " in
                *" $row "*) case "$verdict" in missed*) continue ;; esac ;;
            esac
            echo "$row"
        done)
    missed=$(grep '^row ' "$log" | grep -c ', missed')
    if [ -z "$others" ] && [ "$missed" -gt 0 ] && [ -s "$figures" ]; then
        echo "crossings: $bench at $corner missed only rows bounded at tt ($typical_rows), not judged here"
        status=0
    fi
fi

# Refuse a run that printed nothing
if [ ! -s "$figures" ]; then
    echo "crossings: $bench at $corner printed no figures"
    status=1
fi

# Fail loudly with the log excerpt
if [ "$status" -ne 0 ]; then
    echo "crossings: FAILED $bench at $corner (exit $status), see $log"
    sed 's/^/  | /' "$log"
    for run_log in "$out"/spec/"$bench"/*/run.log "$out"/spec/"$bench"/*/post.log; do
        test -f "$run_log" || continue
        echo "  last lines of $run_log"
        tail -n 15 "$run_log" | sed 's/^/  | /'
    done
    exit 1
fi
echo "crossings: $bench at $corner passed"
