#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh: logic through the stock ORFS flow, timed at each corner
# ------------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_HOME" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is unset}"

flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
mkdir -p "$1"
work=$(cd "$1" && pwd)
results=$work/results/ihp-sg13g2/paprika_logic/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")

# Stock flow, from nothing, because make would keep stale stages
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/timing_*.log
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# One corner a session, each on the Liberty that the flow repaired against
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    lib=$("${orfs[@]}" -s "print-$name" | sed -n "s/^$name: //p")
    if [ ! -f "$lib" ]; then
        echo "run.sh: no Liberty file for the $corner corner ('$lib')" >&2
        exit 1
    fi
    if ! TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_SDC=$flow/constraint.sdc \
         TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
         openroad -exit -no_init -no_splash -threads 1 "$flow/timing.tcl" \
         > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "run.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# Figures
cd "$root"
python3 -m paprika.flow "$work"
