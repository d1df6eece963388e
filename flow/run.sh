#!/usr/bin/env bash
# Usage, from the project root: bash flow/run.sh [ORFS target ...]
# With no target the whole flow runs and its figures are printed.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
reports=$work/reports/sky130hd/lilvane_counter/base
logs=$work/logs/sky130hd/lilvane_counter/base

# Reuse
# ORFS remakes a step when the RTL or the SDC changes but not when config.mk does, so any change of the inputs,
# of this script or of the tools starts the flow afresh.
mkdir -p "$work"
inputs=$( (cat flow/config.mk flow/constraint.sdc flow/run.sh rtl/lilvane_counter.sv; echo "$flow_home";
    openroad -version; yosys -V) | sha256sum)
if [ "$(cat "$work/inputs.sha256" 2>/dev/null)" != "$inputs" ]; then
    rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
    echo "$inputs" > "$work/inputs.sha256"
fi

# Flow
# Its log stays in build/flow, because lines such as "clk period_min = 4.31" would read as figures. The flow takes
# no flags from a make that calls this script, so that it runs alike from make and from signoff.
log=$work/run.log
cd "$work"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -f "$flow_home/Makefile" \
        FLOW_HOME="$flow_home" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk" "${@:-finish}" > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "the flow failed, see $log" >&2
    exit 1
fi
[ $# -eq 0 ] || exit 0

# Figures
# Routing violations come from the detailed router's metrics (5_2_route.json), and slack from the paths of the final
# report (6_finish.rpt).
python3 "$root/flow/figures.py" "$logs/5_2_route.json" "$reports/6_finish.rpt"
