#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/seqflow}
work=$(mkdir -p "$work" && cd "$work" && pwd)/orfs
cores=${SEQFLOW_CORES:-2}
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "seqflow: missing tool $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "seqflow: no flow at $flow_home" >&2; exit 1; }

# Every run starts empty, because make would keep a stale stage.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# SYNTHESIS TO DETAILED ROUTE
# The target is the final report, the stage that extracts the routed parasitics (6_final.spef).
logs=$work/logs/sky130hd/citra_seq/base
if ! make --file="$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" "$logs/6_report.log" > flow.log 2>&1; then
    tail -30 flow.log >&2
    echo "seqflow: the flow failed, last stage $(ls -t "$logs" 2>/dev/null | head -1)" >&2
    exit 1
fi

# TIMING, ONE CORNER A SESSION
results=$work/results/sky130hd/citra_seq/base
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    if ! SEQFLOW_LIB=$libs/sky130_fd_sc_hd__${corner#*:}.lib SEQFLOW_ODB=$results/6_final.odb \
            SEQFLOW_SDC=$root/flow/citra_seq.sdc SEQFLOW_SPEF=$results/6_final.spef \
            openroad -exit -no_init -threads "$cores" "$root/flow/seqflow_sta.tcl" > "sta_$name.rpt" 2>&1; then
        tail -20 "sta_$name.rpt" >&2
        echo "seqflow: timing failed at the $name corner" >&2
        exit 1
    fi
done

# FIGURES
cd "$root"
python3 -m measure.seqflow "$work" "$results" "$logs" "$work/reports/sky130hd/citra_seq/base"
