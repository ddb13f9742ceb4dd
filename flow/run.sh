#!/bin/sh
# Stock OpenROAD flow on the BUSTAR control logic
#
# Usage: flow/run.sh WORK_DIR
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_DIR}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Run every tool on FLOW_THREADS threads (three unless the caller says), with a short TMPDIR because
# abc hangs under a long one
threads=${FLOW_THREADS:-3}
export BUSTAR_ROOT="$root"
export WORK_HOME="$work"
export DESIGN_CONFIG="$root/flow/config.mk"
export NUM_CORES=$threads
export TMPDIR=/tmp
export OMP_NUM_THREADS=$threads

results="$work/results/asap7/bustar_ctrl/base"
logs="$work/logs/asap7/bustar_ctrl/base"

# Keep the caller's make variables out of the stock flow, where CORNER=tt from `make bench` would
# replace the design's CORNER and leave synthesis with no library
unset MAKEFLAGS MFLAGS

# Synthesis to the final report, without GDS
echo "flow: synthesis, floorplan, placement, clock tree, routing in $work"
make -C "$FLOW_HOME" --no-print-directory "$logs/6_report.log" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
}

# Routed timing at slow and fast, and power at typical
for corner in slow fast; do
    echo "flow: timing of the routed block at $corner"
    RESULTS_DIR="$results" TIMING_REPORT="$work/timing.rpt" TIMING_CORNER=$corner \
        openroad -no_init -no_splash -threads "$threads" -exit "$root/flow/timing.tcl" \
        > "$work/timing_$corner.log" 2>&1
done
echo "flow: power of the routed block at typical"
RESULTS_DIR="$results" POWER_REPORT="$work/power.rpt" \
    openroad -no_init -no_splash -threads "$threads" -exit "$root/flow/power.tcl" \
    > "$work/power.log" 2>&1
echo "flow: done"
