#!/bin/sh
set -eu

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(pwd)
config=$root/flow/config.mk
[ -f "$config" ] || fail "run from the project's root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow scripts"
command -v openroad >/dev/null || fail "openroad is not on the path"

# WORK AREA
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
case $work in
    /*) ;;
    *) work=$root/$work ;;
esac
case $work/ in
    "$FLOW_HOME"/* | "$(cd "$FLOW_HOME" && pwd -P)"/*) fail "the work area $work is inside FLOW_HOME" ;;
esac
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# A caller's make must not hand its jobs or flags to the flow.
unset MAKEFLAGS MFLAGS MAKELEVEL
flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 "$@"
}
results=$work/results/ihp-sg13g2/ctrl/base
logs=$work/logs/ihp-sg13g2/ctrl/base
reports=$work/reports/ihp-sg13g2/ctrl/base

# FLOW
start=$(date +%s)
flow >"$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"
echo "flow run time = $(($(date +%s) - start)) s" >&2

for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -s "$file" ] || fail "the flow wrote no $file"
done

# ROUTING VIOLATIONS
# The metric is the count after the last detailed routing pass. The report must list as many.
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow wrote no $reports/5_route_drc.rpt"
listed=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] || fail "$violations violations in the metrics but $listed in 5_route_drc.rpt"

# SLACK AT EACH CORNER
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(flow -s "print-$variable" | sed -n "s/^$variable: *//p")
    [ -n "$liberty" ] || fail "the flow names no $variable"
    echo "$corner corner: $liberty" >&2

    log=$work/sta_$corner.log
    STA_LIBERTY=$liberty STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" >"$log" 2>&1 ||
        fail "timing at the $corner corner stopped, see $log"

    setup=$(sed -n 's/^worst setup \([-+0-9.eE]*\) ns .*/\1/p' "$log")
    hold=$(sed -n 's/^worst hold \([-+0-9.eE]*\) ns .*/\1/p' "$log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no worst slack in $log"
    grep '^worst ' "$log" | sed "s/^/$corner /" >&2

    worst=$(awk -v setup="$setup" -v hold="$hold" 'BEGIN { printf "%.3f", (setup < hold) ? setup : hold }')
    case $corner in
        slow) slack_slow=$worst ;;
        fast) slack_fast=$worst ;;
    esac
done

echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
