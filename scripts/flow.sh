#!/usr/bin/env bash
# OpenROAD flow of the calibration logic on sg13g2_stdcell, then its figures as name = value
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
work=$root/build/flow
logs=$work/logs/ihp-sg13g2/offset_cal/base
reports=$work/reports/ihp-sg13g2/offset_cal/base

# Start from an empty folder: ORFS does not see a changed config.mk or SDC and would keep stale results.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run on two threads, as the machine is shared, and keep the flow's Python from writing bytecode into $FLOW_HOME.
export PYTHONDONTWRITEBYTECODE=1
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish drc > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Read: the router's metrics (5_2_route.json), the KLayout deck's markers (6_drc.lyrdb), each corner's worst
# setup, hold, recovery and removal slack from the final report (6_corner_slack.rpt) and the flow's own worst
# in its metrics (6_report.json).
python3 "$root/scripts/flow_report.py" --logs "$logs" --reports "$reports"
