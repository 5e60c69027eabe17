#!/bin/sh
# Stock OpenROAD flow on msb_rotator, then per-corner slack and the netlist with supplies.
# Usage: flow/run.sh [WORK]   (default build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# the flow itself, every output under WORK
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" FLOW_SOURCE="$root" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/make.log" 2>&1 || {
    tail -n 40 "$work/make.log"
    echo "run.sh: the flow failed, see $work/make.log" >&2
    exit 1
}

# sign-off style figures on the final database
results="$work/results/sky130hd/msb_rotator/base"
FLOW_SOURCE="$root" RESULTS="$results" WORK="$work" \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
    tail -n 40 "$work/report.log"
    echo "run.sh: the report failed, see $work/report.log" >&2
    exit 1
}
cat "$work/figures.txt"
