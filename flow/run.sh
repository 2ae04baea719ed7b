#!/usr/bin/env bash
# ============================================================================
# run.sh  sequencer through the stock ORFS flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
threads=${FLOW_THREADS:-2}

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow directory}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# ---- flow -------------------------------------------------------------------
# Every tool runs from the work folder, so stray files of the flow land there.
status=0
/usr/bin/time -f "%e %U %S" -o "$work/time.raw" \
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        FLOW_VARIANT=base \
        NUM_CORES="$threads" \
        > "$work/flow.log" 2>&1 || status=$?

# ---- time -------------------------------------------------------------------
read -r wall user system < <(tail -1 "$work/time.raw")
cpu=$(awk -v u="$user" -v s="$system" 'BEGIN {printf "%.1f", u + s}')
printf 'wall_s = %s\ncpu_s = %s\nthreads = %s\n' "$wall" "$cpu" "$threads" | tee "$work/time.txt"

if [ "$status" -ne 0 ]; then
    tail -30 "$work/flow.log"
    echo "run.sh: the flow stopped with status $status, see $work/flow.log"
    exit "$status"
fi
