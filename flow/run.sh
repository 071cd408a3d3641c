#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is unset}"
results=$work/results/sky130hd/tdc_ctrl/base
logs=$work/logs/sky130hd/tdc_ctrl/base
reports=$work/reports/sky130hd/tdc_ctrl/base
rm -rf "$work/objects" "$work/logs" "$work/results" "$work/reports" "$work"/timing_*
mkdir -p "$work"

orfs() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@")
}

# PLACE AND ROUTE
if ! orfs finish > "$work/flow.log" 2>&1; then
    echo "flow: the ORFS run failed, see $work/flow.log" >&2
    exit 1
fi

# ONE CORNER PER SESSION
status=0
for corner in SLOW FAST; do
    lib=$(orfs -s "print-${corner}_LIB_FILES" | sed -n "s/^${corner}_LIB_FILES: //p")
    corner=${corner,,}
    if ! CTRL_LIB=$lib CTRL_ODB=$results/6_final.odb CTRL_SPEF=$results/6_final.spef \
            CTRL_SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        echo "flow: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        status=1
        continue
    fi
    cp "$work/timing_$corner.log" "$work/timing_$corner.rpt"
done

# FIGURES
python3 -m tdc.flow_report --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt" \
    --route-log "$logs/5_2_route.log" --route-drc "$reports/5_route_drc.rpt" || status=1
exit $status
