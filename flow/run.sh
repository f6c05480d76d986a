#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:-$root/build/flow}
orfs=$work/orfs
mkdir -p "$orfs"

# STOCK FLOW
# FLOW_HOME is read-only, so every output goes under WORK_HOME.
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" PROJECT_ROOT="$root" \
    PDK_ROOT="$PDK_ROOT" NUM_CORES=2 finish > "$work/orfs.log" 2>&1 || {
    tail -n 40 "$work/orfs.log" >&2
    echo "flow: the stock flow failed, see $work/orfs.log" >&2
    exit 1
}

results=$orfs/results/ihp-sg13g2/sar_control/base
logs=$orfs/logs/ihp-sg13g2/sar_control/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$logs/5_2_route.json"; do
    [ -s "$file" ] || { echo "flow: $file was not written" >&2; exit 1; }
done

# REPORTS OF THE ROUTED DESIGN
RESULTS_DIR=$results REPORT_DIR=$work \
    openroad -no_init -exit -threads 2 "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
    tail -n 40 "$work/report.log" >&2
    echo "flow: the timing report failed, see $work/report.log" >&2
    exit 1
}

# FIGURES
python3 "$root/flow/figures.py" "$logs/5_2_route.json" "$work"
