#!/usr/bin/env bash
# Control logic through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
started=$(date +%s)

fail() {
    echo "flow: $*"
    echo "flow: $*" >&2
    exit 1
}

# Read the arguments
folder=${SIGNOFF_DIR:-}
while [ $# -gt 0 ]; do
    case "$1" in
        --folder) [ $# -ge 2 ] || fail "--folder needs a value"; folder=$2; shift 2 ;;
        --folder=*) folder=${1#--folder=}; shift ;;
        -h|--help) echo "usage: bash flow/run.sh [--folder FOLDER]  (default \$SIGNOFF_DIR, else build/flow)"; exit 0 ;;
        *) fail "unknown argument $1" ;;
    esac
done
folder=${folder:-$root/build/flow}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

# Check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "$FLOW_HOME/platforms/asap7" ] || fail "FLOW_HOME has no asap7 platform"
command -v openroad > /dev/null || fail "openroad is not on PATH"
command -v yosys > /dev/null || fail "yosys is not on PATH"

# Clear an earlier run, so that make rebuilds every stage
rm -rf "$folder/logs" "$folder/objects" "$folder/reports" "$folder/results"
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" NUM_CORES=4)

# Run synthesis to the routed, filled design
# make runs in the run folder, so that files a stage writes in its working folder stay there.
echo "flow: running the flow in $folder (log flow.log)"
if ! (cd "$folder" && "${orfs[@]}" > "$folder/flow.log" 2>&1); then
    last=$(ls -t "$folder"/logs/asap7/wenmere_ctrl/base/*.log 2> /dev/null | head -n 1 || true)
    tail -n 20 "$folder/flow.log" >&2
    fail "a stage of the flow failed (last log ${last:-none})"
fi
flow_done=$(date +%s)
echo "flow: flow took $(( flow_done - started )) s"

# Find the routed design and its reports
results=$folder/results/asap7/wenmere_ctrl/base
reports=$folder/reports/asap7/wenmere_ctrl/base
logs=$folder/logs/asap7/wenmere_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$file" ] || fail "the flow left no $file"
done

# Ask the flow for its corner libraries
variables=$(cd "$folder" && "${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>&1) \
    || fail "the flow cannot list its corner libraries"
slow_libs=$(sed -n 's/^SLOW_LIB_FILES: //p' <<< "$variables")
fast_libs=$(sed -n 's/^FAST_LIB_FILES: //p' <<< "$variables")
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] || fail "the flow gave no slow or fast libraries"

# Time the routed design one corner at a time
sta_args=()
for corner in slow fast; do
    if [ "$corner" = slow ]; then libs=$slow_libs; else libs=$fast_libs; fi
    echo "flow: timing the routed design at the $corner corner"
    if ! (cd "$folder" && STA_CORNER=$corner STA_LIBS=$libs STA_ODB=$results/6_final.odb \
            STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
            STA_REPORT=$folder/sta_$corner.rpt \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$folder/sta_$corner.log" 2>&1); then
        tail -n 20 "$folder/sta_$corner.log" >&2
        fail "timing at the $corner corner failed (sta_$corner.log)"
    fi
    sta_args+=(--sta "$folder/sta_$corner.rpt")
done

# Print the figures
cd "$root"
python3 -m wenmere.flow_report --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" "${sta_args[@]}" \
    || fail "the flow's reports cannot be read"
echo "flow: done in $(( $(date +%s) - started )) s"
