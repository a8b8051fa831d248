#!/bin/sh
# mix_logic through the OpenROAD flow
# Usage: flow/mix_logic_flow.sh [FOLDER], the run folder under signoff or build/logic otherwise
set -eu

cd "$(dirname "$0")/.."
base="${1:-${SIGNOFF_DIR:-build/logic}}"
work="$base/flow"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$work/results/sky130hd/mix_logic/base"
logs="$work/logs/sky130hd/mix_logic/base"

# Run the flow from a clean folder
# The flow is started from the project root with its own Makefile named, so
# every path it is given stays relative to the root. Under signoff the flow
# works in the run folder, so runs never share one.
echo "flow: running the OpenROAD flow in $work"
rm -rf "$work"
mkdir -p "$work"
orfs() {
    make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" "$@"
}
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Write the CDL netlist
echo "flow: writing the CDL netlist"
if ! orfs "$results/6_final.cdl" > "$work/cdl.log" 2>&1; then
    tail -20 "$work/cdl.log"
    echo "flow: write_cdl failed, see $work/cdl.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds 6_final.cdl; do
    test -s "$results/$file" || { echo "flow: $file missing" >&2; exit 1; }
done

# Count routing violations
echo "flow: reading the detailed route metrics"
route_violations=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
missing = [key for key in keys if key not in metrics]
if missing:
    sys.exit("flow: metric missing: " + ", ".join(missing))
print(sum(int(metrics[key]) for key in keys))
PYTHON
)

# Time each Liberty corner with a 5% derate
setup=""
hold=""
for corner in ss_n40C_1v40 ff_n40C_1v65; do
    echo "flow: timing at $corner"
    log="$work/timing_$corner.log"
    if ! TIMING_ODB="$results/6_final.odb" TIMING_SDC="$results/6_final.sdc" \
            TIMING_SPEF="$results/6_final.spef" \
            TIMING_LIB="$lib_dir/sky130_fd_sc_hd__$corner.lib" \
            openroad -exit -no_splash -no_init flow/timing.tcl > "$log" 2>&1; then
        tail -20 "$log"
        echo "flow: timing failed at $corner" >&2
        exit 1
    fi
    corner_setup=$(sed -n 's/^corner_setup_slack_ns = //p' "$log")
    corner_hold=$(sed -n 's/^corner_hold_slack_ns = //p' "$log")
    if [ -z "$corner_setup" ] || [ -z "$corner_hold" ]; then
        echo "flow: no slack in $log" >&2
        exit 1
    fi
    echo "flow: $corner setup $corner_setup ns, hold $corner_hold ns"
    setup="$setup $corner_setup"
    hold="$hold $corner_hold"
done

# Print the worst of both corners
echo "route_violations = $route_violations"
echo "setup_slack_ns = $(echo $setup | tr ' ' '\n' | sort -g | head -1)"
echo "hold_slack_ns = $(echo $hold | tr ' ' '\n' | sort -g | head -1)"
