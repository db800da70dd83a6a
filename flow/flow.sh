#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow on each block named (flow/BLOCK/config.mk), side by side, in build/flow/BLOCK
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
jobs=${FLOW_JOBS:-4}

# Variables given to the project's make would reach the flow's own make and override its settings.
unset MAKEFLAGS MFLAGS MAKEOVERRIDES

run_block() {
    local block=$1
    local work=$root/build/flow/$block
    rm -rf "$work"
    mkdir -p "$work"

    if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/$block/config.mk" WORK_HOME="$work" finish \
        > "$work/flow.log" 2>&1; then
        echo "$block: the flow failed, see $work/flow.log" >&2
        return 1
    fi

    # slack per corner, derate and antennas on the final database
    if ! FLOW_RESULTS="$work/results/ihp-sg13g2/$block/base" FLOW_SLACK="$work/slack.txt" \
        PLATFORM_DIR="$flow_home/platforms/ihp-sg13g2" \
        openroad -exit -no_init -no_splash -threads 1 flow/slack.tcl > "$work/slack.log" 2>&1; then
        echo "$block: reading the slack failed, see $work/slack.log" >&2
        return 1
    fi
}

# at most $jobs blocks at a time
pids=()
for block in "$@"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
    run_block "$block" &
    pids+=($!)
done

status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
exit $status
