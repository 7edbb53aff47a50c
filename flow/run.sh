#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/flow}}
flow_minutes=${FLOW_MINUTES:-6}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# TOOLS AND KIT
for tool in make openroad yosys klayout timeout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# RUN FOLDER
# Every result, log and object goes under the run folder, never under FLOW_HOME.
mkdir -p "$run"
run=$(cd "$run" && pwd)
case "$run/" in
    "$FLOW_HOME"/*) fail "the run folder $run is inside FLOW_HOME" ;;
esac
rm -rf "$run"/{logs,objects,reports,results} "$run"/sta_*.{log,rpt} "$run"/flow.log

export WORK_HOME=$run
export NUM_CORES=1
export PYTHONDONTWRITEBYTECODE=1
export OPENROAD_EXE=$(command -v openroad)
export YOSYS_EXE=$(command -v yosys)
orfs=(make --no-print-directory -C "$run" -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$root/flow/config.mk")

# FLOW
# Its output stays in flow.log, because the bench's stdout is read for figures.
started=$(date +%s)
status=0
timeout "${flow_minutes}m" "${orfs[@]}" finish drc > "$run/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$run/flow.log" >&2
    [ "$status" -eq 124 ] && fail "the flow timed out after $flow_minutes minutes"
    fail "the flow failed (exit $status), see $run/flow.log"
fi

results=$run/results/sky130hd/cuadamp_cal/base
reports=$run/reports/sky130hd/cuadamp_cal/base
logs=$run/logs/sky130hd/cuadamp_cal/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$reports/6_drc.lyrdb"; do
    [ -s "$file" ] || fail "the flow wrote no $(basename "$file")"
done

# ONE STA SESSION FOR EACH CORNER
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${orfs[@]}" -s --eval "show-%: ; @echo \$(\$*)" "show-$variable") \
        || fail "could not read $variable from flow/config.mk"
    [ -n "$liberty" ] || fail "$variable is empty in flow/config.mk"
    status=0
    CAL_CORNER=$corner CAL_LIBERTY=$liberty CAL_ODB=$results/6_final.odb \
        CAL_SPEF=$results/6_final.spef CAL_SDC=$root/flow/constraint.sdc \
        CAL_REPORT=$run/sta_$corner.rpt \
        timeout 1m openroad -exit -no_init -threads 1 "$root/flow/corner_sta.tcl" \
        > "$run/sta_$corner.log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        tail -n 20 "$run/sta_$corner.log" >&2
        [ "$status" -eq 124 ] && fail "STA at the $corner corner timed out"
        fail "STA at the $corner corner failed (exit $status), see $run/sta_$corner.log"
    fi
done

# FIGURES
# violations adds the detailed router's DRC errors, the nets that break the
# antenna rule after its repair, and the markers of the kit's KLayout deck
# on the final GDS. cells leaves out fill and tap cells.
python3 "$root/tools/flow_report.py" \
    --metrics "$logs/5_2_route.json" --drc "$reports/6_drc.lyrdb" \
    --corner "slow=$run/sta_slow.rpt" --corner "fast=$run/sta_fast.rpt" \
    || fail "the flow's reports could not be read"
echo "flow: done in $(( $(date +%s) - started )) s under $run" >&2
